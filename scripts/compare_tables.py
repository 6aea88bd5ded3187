# Committed tables against rendered ones

import re
from decimal import Decimal, InvalidOperation

BEGIN = re.compile(r"^<!-- begin (?P<name>[\w-]+) -->$")
END = re.compile(r"^<!-- end (?P<name>[\w-]+) -->$")

# A figure stands alone between spaces or punctuation, never inside a name such as nfet_01v8 or um2.
FIGURE = re.compile(r"(?<![\w.])[+-]?(?:\d{1,3}(?:,\d{3})+|\d+)(?:\.\d+)?(?:[eE][+-]?\d+)?(?!\w)(?!\.[^\s_])")
COMMIT = re.compile(r"\b(?P<word>[Cc]ommit) [0-9a-f]+(?:\+changes)?")
TOLERANCE = Decimal("0.005")


class CompareError(Exception):
    pass


def marker_blocks(text, where):
    """Return the lines between each pair of markers, by name, in the order of the document."""
    blocks = {}
    lines = text.split("\n")
    index = 0
    while index < len(lines):
        if END.match(lines[index]):
            raise CompareError(f"{where}:{index + 1}: end marker with no begin marker")
        begin = BEGIN.match(lines[index])
        if not begin:
            index += 1
            continue
        name = begin["name"]
        end = next((position for position in range(index + 1, len(lines)) if END.match(lines[position])), None)
        if end is None or END.match(lines[end])["name"] != name:
            raise CompareError(f"{where}:{index + 1}: marker {name} has no end marker of its own")
        if name in blocks:
            raise CompareError(f"{where}:{index + 1}: marker {name} appears twice")
        blocks[name] = lines[index + 1:end]
        index = end + 1
    return blocks


def cells(line):
    return [cell.strip() for cell in line.strip()[1:-1].split("|")]


def segments(lines):
    """Split a block into its tables, each a list of rows of cells, and its other lines."""
    tables, texts = [], []
    current = None
    for line in lines:
        if line.strip().startswith("|"):
            if current is None:
                current = []
                tables.append(current)
            current.append(cells(line))
            continue
        current = None
        if line.strip():
            texts.append(COMMIT.sub(r"\g<word> ...", line.strip()))
    return tables, texts


def figures(text):
    """Return a cell's words with each figure replaced by #, and its figures as printed."""
    printed = FIGURE.findall(text)
    return FIGURE.sub("#", text), printed


def decimal(printed):
    try:
        return Decimal(printed.replace(",", ""))
    except InvalidOperation:
        raise CompareError(f"'{printed}' is not a figure") from None


def last_digit(printed):
    """Return one unit of the last digit printed, 0.01 for 3.14 and 1 for 0 or 1,523."""
    return Decimal(1).scaleb(decimal(printed).as_tuple().exponent)


def figure_apart(committed, rendered):
    """Return how far apart two printed figures are, in % of the rendered one, or None when within the rule."""
    first, second = decimal(committed), decimal(rendered)
    allowed = max(TOLERANCE * abs(second), last_digit(committed), last_digit(rendered))
    difference = abs(first - second)
    if difference <= allowed:
        return None
    if second == 0:
        return "rendered as zero"
    return f"{100 * difference / abs(second):.2f} % apart"


def cell_difference(committed, rendered):
    """Return what differs between two cells, or None when they agree."""
    committed_words, committed_figures = figures(committed)
    rendered_words, rendered_figures = figures(rendered)
    if len(committed_figures) < len(rendered_figures):
        return f"figure missing or garbled in the committed table: committed '{committed}', rendered '{rendered}'"
    if len(committed_figures) > len(rendered_figures):
        return f"figure missing or garbled in the rendered table: committed '{committed}', rendered '{rendered}'"
    if committed_words != rendered_words:
        return f"text differs: committed '{committed}', rendered '{rendered}'"
    for first, second in zip(committed_figures, rendered_figures):
        apart = figure_apart(first, second)
        if apart:
            return f"committed {committed}, rendered {rendered}, {apart}, beyond 0.5 % and one unit of the last digit"
    return None


def row_keys(rows):
    """Name each row by its first cell, counting repeats, so that two rows of one figure stay apart."""
    keys, seen = [], {}
    for row in rows:
        first = row[0] if row else ""
        seen[first] = seen.get(first, 0) + 1
        keys.append(first if seen[first] == 1 else f"{first} ({seen[first]})")
    return keys


def compare_table(label, committed, rendered):
    differences = []

    # check the headings and the separator
    for side, rows in (("committed", committed), ("rendered", rendered)):
        if len(rows) < 2 or not all(set(cell) <= set("-: ") and cell for cell in rows[1]):
            differences.append(f"{label}: the {side} table has no heading line and separator")
    if differences:
        return differences
    committed_headings, rendered_headings = committed[0], rendered[0]
    for heading in rendered_headings:
        if heading not in committed_headings:
            differences.append(f"{label}, column '{heading}': missing in the committed table")
    for heading in committed_headings:
        if heading not in rendered_headings:
            differences.append(f"{label}, column '{heading}': missing in the rendered table")
    common = [heading for heading in rendered_headings if heading in committed_headings]
    if not differences and committed_headings != rendered_headings:
        differences.append(f"{label}: columns in another order, committed {committed_headings}, "
                           f"rendered {rendered_headings}")

    # check that every row has a cell for each column
    bodies = {}
    for side, rows in (("committed", committed), ("rendered", rendered)):
        body = rows[2:]
        for key, row in zip(row_keys(body), body):
            if len(row) != len(rows[0]):
                differences.append(f"{label}, row '{key}': the {side} row has {len(row)} cells, "
                                   f"not {len(rows[0])}")
        bodies[side] = dict(zip(row_keys(body), body))

    # match the rows by their first cell
    for key in bodies["rendered"]:
        if key not in bodies["committed"]:
            differences.append(f"{label}, row '{key}': missing in the committed table")
    for key in bodies["committed"]:
        if key not in bodies["rendered"]:
            differences.append(f"{label}, row '{key}': missing in the rendered table")
    order = {side: [key for key in bodies[side] if key in bodies["committed"] and key in bodies["rendered"]]
             for side in bodies}
    if order["committed"] != order["rendered"]:
        differences.append(f"{label}: rows in another order")

    # compare each cell of the rows and columns that both hold
    for key in order["rendered"]:
        committed_row, rendered_row = bodies["committed"][key], bodies["rendered"][key]
        for heading in common:
            first = committed_headings.index(heading)
            second = rendered_headings.index(heading)
            if first >= len(committed_row) or second >= len(rendered_row):
                continue
            difference = cell_difference(committed_row[first], rendered_row[second])
            if difference:
                differences.append(f"{label}, row '{key}', column '{heading}': {difference}")
    return differences


def compare_block(label, committed, rendered):
    """Compare the tables and the lines of text of one marker block."""
    committed_tables, committed_texts = segments(committed)
    rendered_tables, rendered_texts = segments(rendered)
    differences = []

    # compare the tables in order
    for index in range(max(len(committed_tables), len(rendered_tables))):
        name = label if max(len(committed_tables), len(rendered_tables)) == 1 else f"{label}, table {index + 1}"
        if index >= len(committed_tables):
            differences.append(f"{name}: table missing in the committed document")
        elif index >= len(rendered_tables):
            differences.append(f"{name}: table missing in the rendered document")
        else:
            differences += compare_table(name, committed_tables[index], rendered_tables[index])

    # compare the lines of text in order, the commit left out
    for index in range(max(len(committed_texts), len(rendered_texts))):
        name = f"{label}, line {index + 1} under the table"
        if index >= len(committed_texts):
            differences.append(f"{name}: missing in the committed document, rendered '{rendered_texts[index]}'")
        elif index >= len(rendered_texts):
            differences.append(f"{name}: missing in the rendered document, committed '{committed_texts[index]}'")
        else:
            difference = cell_difference(committed_texts[index], rendered_texts[index])
            if difference:
                differences.append(f"{name}: {difference}")
    return differences


def compare_documents(committed, rendered, document):
    """Return every difference between the marker blocks of a committed and a rendered document."""
    committed_blocks = marker_blocks(committed, document)
    rendered_blocks = marker_blocks(rendered, f"{document}, rendered")
    differences = []
    for name in rendered_blocks:
        if name not in committed_blocks:
            differences.append(f"{document}, {name}: table missing in the committed document")
    for name in committed_blocks:
        if name not in rendered_blocks:
            differences.append(f"{document}, {name}: table missing in the rendered document")
        else:
            differences += compare_block(f"{document}, {name}", committed_blocks[name], rendered_blocks[name])
    return differences
