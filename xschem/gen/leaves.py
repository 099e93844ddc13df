#!/usr/bin/env python3
#============================================================================
# leaves.py  types out the bias, clock and switch schematics
#============================================================================
import os
import sys

import bias
import clkgen
import switches


def main(argv):
    if len(argv) != 2:
        print("usage: leaves.py FOLDER", file=sys.stderr)
        return 2
    os.makedirs(argv[1], exist_ok=True)
    for block in (bias, clkgen, switches):
        for sheet in block.build():
            columns = 6 if block is clkgen else 4
            with open(os.path.join(argv[1], sheet.name + ".sch"), "w") as stream:
                stream.write(sheet.text(columns=columns))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
