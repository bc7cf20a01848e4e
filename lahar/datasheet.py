"""Generated tables of the datasheet"""

import argparse
import re
import sys
from pathlib import Path

from lahar.benches import common

BLOCK = re.compile(r"(?ms)^\.\. begin generated (\S+)\n.*?^\.\. end generated \1\n")


def splice(text, folder):
    """Replace each marked block of the datasheet with the generated file of its name."""
    names = []

    def generated(match):
        name = match.group(1)
        path = Path(folder) / f"{name}.rst"
        if not path.is_file():
            raise FileNotFoundError(f"{path} is missing; run make datasheet")
        names.append(name)
        body = path.read_text().rstrip("\n")
        return f".. begin generated {name}\n\n{body}\n\n.. end generated {name}\n"

    spliced = BLOCK.sub(generated, text)
    if not names:
        raise ValueError("the datasheet marks no generated block")
    return spliced, names


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("datasheet", type=Path)
    parser.add_argument("folder", type=Path, help="the folder of the generated tables")
    arguments = parser.parse_args()
    try:
        text, names = splice(arguments.datasheet.read_text(), arguments.folder)
    except (OSError, ValueError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    arguments.datasheet.write_text(text)
    common.say(f"datasheet: replaced {', '.join(names)} in {arguments.datasheet}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
