import argparse
import filecmp
import json
import os
import shutil
import sys
from pathlib import Path


class UpdateError(RuntimeError):
    pass


def write(path, text):
    """Write text to path unless the file already holds it, so that its time follows its content."""
    path = Path(path)
    if path.is_file() and path.read_text() == text:
        return False
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    partial.write_text(text)
    os.replace(partial, path)
    return True


def copy(source, target):
    """Copy a file, or every file of a folder, into the folder target where the content differs."""
    source, target = Path(source), Path(target)
    if source.is_dir():
        files = sorted(path for path in source.iterdir() if path.is_file())
        if not files:
            raise UpdateError(f"{source} holds no file")
    elif source.is_file():
        files = [source]
    else:
        raise UpdateError(f"{source} does not exist")

    target.mkdir(parents=True, exist_ok=True)
    changed = []
    for path in files:
        destination = target / path.name
        if destination.is_file() and filecmp.cmp(path, destination, shallow=False):
            continue
        # readers of the build folder never see half a file
        partial = destination.with_name(destination.name + ".partial")
        shutil.copyfile(path, partial)
        os.replace(partial, destination)
        changed.append(destination)
    return files, changed


def descriptions():
    """The text of what the characteriser and the views take from the generators and the bench runner."""
    from plaq.benches import SPICEINIT
    from plaq.cells import BITS, DESCRIPTIONS, SLICES

    files = {f"{name}.txt": repr(description) + "\n" for name, description in DESCRIPTIONS.items()}
    files["modelled.txt"] = "".join(f"{name}\n" for name in [*SLICES, *BITS])
    files["spiceinit.txt"] = SPICEINIT
    return files


def describe(folder):
    folder = Path(folder)
    files = descriptions()
    return files, [folder / name for name, text in files.items() if write(folder / name, text)]


def read_corner(path):
    if not path.is_file():
        raise UpdateError(f"{path} does not exist")
    document = json.loads(path.read_text())
    if not isinstance(document, dict) or not isinstance(document.get("cells"), dict):
        raise UpdateError(f"{path} holds no cells")
    return document


def merge(subset, target, corners):
    """Put the cells of subset/CORNER.json into target/CORNER.json, whose other entries must be the same."""
    subset, target = Path(subset), Path(target)
    documents = []
    for corner in corners:
        new, old = read_corner(subset / f"{corner}.json"), read_corner(target / f"{corner}.json")
        shared = [key for key in dict.fromkeys([*new, *old]) if key != "cells" and new.get(key) != old.get(key)]
        if shared:
            raise UpdateError(f"{corner}: {', '.join(shared)} of {subset} differ from {target}")
        unknown = [name for name in new["cells"] if name not in old["cells"]]
        if unknown:
            raise UpdateError(f"{corner}: {', '.join(unknown)} not in {target / f'{corner}.json'}")
        old["cells"] |= new["cells"]
        documents.append((target / f"{corner}.json", old))

    # same layout as python -m plaq.charz, so a merge of unchanged figures leaves the file as it was
    return [path for path, document in documents if write(path, json.dumps(document, indent=1) + "\n")]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m plaq.update", description="rewrite build files only where their content changed")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("copy", help="copy a file, or the files of a folder, into a folder")
    command.add_argument("source", type=Path)
    command.add_argument("target", type=Path)
    command = commands.add_parser("describe", help="write the cell descriptions, the modelled cells and the SPICE init")
    command.add_argument("folder", type=Path)
    command = commands.add_parser("merge", help="merge the cells of a partial characterisation into the whole one")
    command.add_argument("subset", type=Path)
    command.add_argument("target", type=Path)
    command.add_argument("corners", nargs="+")
    options = parser.parse_args(argv)

    try:
        if options.command == "copy":
            files, changed = copy(options.source, options.target)
            where = options.target
        elif options.command == "describe":
            files, changed = describe(options.folder)
            where = options.folder
        else:
            files, changed = options.corners, merge(options.subset, options.target, options.corners)
            where = options.target
    except (UpdateError, OSError, ValueError) as error:
        print(f"plaq.update: error: {error}", file=sys.stderr)
        return 2

    names = f" ({', '.join(path.name for path in changed)})" if 0 < len(changed) < len(files) else ""
    print(f"{where}: {len(changed)} of {len(files)} changed{names}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
