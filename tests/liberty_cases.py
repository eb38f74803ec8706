# -----------------------------------------------------------------------------
# liberty_cases.py
# Liberty test inputs cut from a written library
# -----------------------------------------------------------------------------

from pathlib import Path


def without_cell(source: Path, cell: str, path: Path) -> Path:
    text = source.read_text()
    start = text.index(f"  cell ({cell})")
    depth, index = 0, text.index("{", start)
    while True:
        depth += {"{": 1, "}": -1}.get(text[index], 0)
        if depth == 0:
            break
        index += 1
    path.write_text(text[:start] + text[index + 1:])
    return path
