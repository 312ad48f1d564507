"""Print the schematic files of every cell that a sign-off configuration lists, once each."""

import sys
import tomllib

config = tomllib.load(open(sys.argv[1], "rb"))
library = config.get("library", {})
pattern = library.get("schematic", "cells/{cell}.spice")
files = [pattern.format(cell=cell) for cell in library.get("cells", [])]
for cell in config.get("cell", []):
    schematic = cell.get("schematic", pattern.format(cell=cell["name"]))
    files += [schematic] if isinstance(schematic, str) else schematic
print(*dict.fromkeys(files))
