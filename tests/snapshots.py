from pathlib import Path

BUILT = ("results", "fragments", "lib")


def snapshot(build: Path, folders: tuple = BUILT, files: tuple = ()) -> dict:
    """The bytes of every file under the named folders of a build, and of each named file, None where it is absent."""
    build = Path(build)
    found = {}
    for folder in folders:
        for path in sorted((build / folder).rglob("*")):
            if path.is_file():
                found[str(path.relative_to(build))] = path.read_bytes()
    for name in files:
        path = build / name
        found[name] = path.read_bytes() if path.is_file() else None
    return found
