def table(header, rows):
    """The lines of a Markdown table."""
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return lines


def rows(text, first):
    """(header, rows) of the first Markdown table whose header starts with the cell `first`, or None."""
    lines = text.splitlines()
    start = next((number for number, line in enumerate(lines) if line.startswith(f"| {first} |")), None)
    if start is None:
        return None
    found = []
    for line in lines[start:]:
        if not line.startswith("|"):
            break
        found.append([cell.strip() for cell in line.strip().strip("|").split("|")])
    return found[0], found[2:]
