"""Own layout checks in KLayout Python, beyond the kit's DRC deck."""
