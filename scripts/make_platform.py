"""sable8t ORFS platform builder."""

import argparse
import pathlib
import re
import shutil
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent

# Technology files taken from the flow's platform, never its cell views
TECHNOLOGY = ["setRC.tcl", "fastroute.tcl", "rcx_patterns.rules", "sg13g2.map", "sg13g2.lyp", "fill.json",
              "drc/sg13g2_minimal.lydrc"]

# The project's own platform files
OWN = ["config.mk", "make_tracks.tcl", "pdn.tcl", "tapcell.tcl"]

CORNERS = ["typ_1p20V_25C", "slow_1p08V_125C"]


class PlatformError(Exception):
    pass


def lef_body(text, path):
    """The statements of a LEF file between its header and END LIBRARY."""
    end = re.search(r"^END LIBRARY\s*$", text, re.M)
    if not end:
        raise PlatformError(f"{path}: no END LIBRARY")
    text = text[:end.start()]
    lines = [line for line in text.splitlines()
             if not re.match(r"\s*(VERSION|BUSBITCHARS|DIVIDERCHAR|NAMESCASESENSITIVE)\b", line)]
    return "\n".join(lines).strip("\n") + "\n"


def tech_lef(kit_text, site_text, site_path):
    """The kit's technology LEF with the row's SITE before END LIBRARY."""
    site = lef_body(site_text, site_path)
    if not re.search(r"^SITE \S+", site, re.M):
        raise PlatformError(f"{site_path}: no SITE")
    end = re.search(r"^END LIBRARY\s*$", kit_text, re.M)
    if not end:
        raise PlatformError("the kit's technology LEF has no END LIBRARY")
    return (kit_text[:end.start()] + "\n# sable8t row site, added by scripts/make_platform.py\n"
            + site + "\n" + kit_text[end.start():])


def layer_map(lyt_text, path):
    """The kit's KLayout technology with its LEF/DEF layer map at an absolute path."""
    text, count = re.subn(r"<map-file>[^<]*</map-file>", f"<map-file>{path.resolve()}</map-file>", lyt_text)
    if count != 1:
        raise PlatformError(f"the kit's KLayout technology names {count} layer maps, not one")
    return text


def cell_lef(paths):
    """One LEF of every library cell, as ORFS reads a single SC_LEF."""
    head = ("# sable8t cell abstracts, joined by scripts/make_platform.py from build/lef\n"
            "VERSION 5.8 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\n")
    bodies = []
    for path in paths:
        body = lef_body(path.read_text(), path)
        if not re.search(r"^MACRO \S+", body, re.M):
            raise PlatformError(f"{path}: no MACRO")
        bodies.append(body)
    return head + "\n".join(bodies) + "\nEND LIBRARY\n"


def build(flow, out, lef, lib, gds):
    kit = flow / "platforms" / "ihp-sg13g2"
    if not kit.is_dir():
        raise PlatformError(f"{kit}: no ihp-sg13g2 platform in the flow")
    cells = sorted(lef.glob("sable8t_*.lef"))
    layouts = sorted(gds.glob("sable8t_*.gds"))
    libs = [lib / f"sable8t_{corner}.lib" for corner in CORNERS]
    if not cells or not layouts:
        raise PlatformError(f"no cell LEF in {lef} or no cell GDS in {gds}: build the cells first")
    if {path.stem for path in cells} != {path.stem for path in layouts}:
        raise PlatformError("the cells with LEF and the cells with GDS differ: "
                            + " ".join(sorted({p.stem for p in cells} ^ {p.stem for p in layouts})))
    for path in libs:
        if not path.is_file():
            raise PlatformError(f"{path}: missing; characterise the cells first")

    # start afresh
    if out.exists():
        shutil.rmtree(out)
    for folder in ("lef", "lib", "gds", "drc"):
        (out / folder).mkdir(parents=True)

    # copy the technology
    for name in TECHNOLOGY:
        if not (kit / name).is_file():
            raise PlatformError(f"{kit / name}: missing from the flow's platform")
        shutil.copyfile(kit / name, out / name)
    # the flow finds the layer map only under its own platforms/, so name ours in full
    (out / "sg13g2.lyt").write_text(layer_map((kit / "sg13g2.lyt").read_text(), out / "sg13g2.map"))

    site = ROOT / "platform" / "sable8t_site.lef"
    (out / "lef" / "sable8t_tech.lef").write_text(
        tech_lef((kit / "lef" / "sg13g2_tech.lef").read_text(), site.read_text(), site))

    # copy the project's overrides
    for name in OWN:
        shutil.copyfile(ROOT / "platform" / name, out / name)

    # copy the library's views
    (out / "lef" / "sable8t.lef").write_text(cell_lef(cells))
    for path in libs:
        shutil.copyfile(path, out / "lib" / path.name)
    for path in layouts:
        shutil.copyfile(path, out / "gds" / path.name)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Copy the flow's ihp-sg13g2 technology, the overrides in platform/ and the library's views into one ORFS platform.")
    parser.add_argument("--flow", type=pathlib.Path, required=True, help="ORFS flow folder ($FLOW_HOME)")
    parser.add_argument("--out", type=pathlib.Path, required=True)
    parser.add_argument("--lef", type=pathlib.Path, default=ROOT / "build" / "lef")
    parser.add_argument("--lib", type=pathlib.Path, default=ROOT / "build" / "lib")
    parser.add_argument("--gds", type=pathlib.Path, default=ROOT / "build" / "gds")
    args = parser.parse_args(argv)
    try:
        build(args.flow, args.out, args.lef, args.lib, args.gds)
    except (PlatformError, OSError) as error:
        print(f"make_platform: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
