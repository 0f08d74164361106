def list_table(header, rows):
    """A reStructuredText list-table with one header row, each cell as given and an empty cell left bare."""
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines += [f"   {'*' if column == 0 else ' '} - {cell}".rstrip() for column, cell in enumerate(row)]
    return "\n".join(lines) + "\n"
