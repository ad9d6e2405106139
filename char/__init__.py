"""sable8t characterisation."""
