# Python environment

ENV_MK := $(lastword $(MAKEFILE_LIST))

PYTHON_BASE ?= $(firstword $(wildcard /root/.pyenv/versions/3.12.*/bin/python) $(shell command -v python3.12))
UV_VERSION := 0.13.15

TOOLS_DIR := $(CURDIR)/.venv-tools
UV := $(TOOLS_DIR)/bin/uv
UV_STAMP := $(TOOLS_DIR)/.stamp-uv-$(UV_VERSION)
VENV_DIR := $(CURDIR)/.venv

export VENV_PYTHON := $(VENV_DIR)/bin/python

# Keep uv's cache in the build area. CI runs with an empty HOME, and a cache
# on the same disk as .venv lets uv hardlink files instead of copying them.
export UV_CACHE_DIR := $(CURDIR)/build/.uv-cache

# Use only the given interpreter, never a downloaded one
export UV_PYTHON_DOWNLOADS := never

# Trust the system's certificate store. Registry traffic here is signed by a
# certificate authority that only that store holds, not uv's built-in list.
export UV_SYSTEM_CERTS := 1

# Keep logs free of progress bars
export UV_NO_PROGRESS := 1

.PHONY: venv
venv: $(VENV_DIR)/.stamp

$(UV_STAMP):
	@echo "env: installing uv $(UV_VERSION) with $(PYTHON_BASE)"
	@test -x "$(PYTHON_BASE)" || { echo "env: no Python 3.12 found, set PYTHON_BASE" >&2; exit 1; }
	rm -rf $(TOOLS_DIR)
	$(PYTHON_BASE) -m venv $(TOOLS_DIR)
	$(TOOLS_DIR)/bin/python -m pip install --quiet --no-cache-dir --disable-pip-version-check uv==$(UV_VERSION)
	touch $@

$(VENV_DIR)/.stamp: pyproject.toml $(ENV_MK) $(UV_STAMP)
	@echo "env: building .venv with $(PYTHON_BASE)"
	rm -rf $(VENV_DIR)
	$(UV) venv --quiet --python $(PYTHON_BASE) $(VENV_DIR)

# Install pinned dependencies
	@echo "env: installing dependencies"
	$(UV) pip install --python $(VENV_PYTHON) -r pyproject.toml --extra test

# Install the IHP kit without its dependencies
	@echo "env: installing ihp-gdsfactory without dependencies"
	$(UV) pip install --python $(VENV_PYTHON) --no-deps -r pyproject.toml --extra ihp

# Install the project editable
	@echo "env: installing sable-retarget editable"
	$(UV) pip install --python $(VENV_PYTHON) --no-deps -e .

	touch $@
	@echo "env: .venv ready"
