# ----------------------------------------------------------------------------
# rst.py   paragraphs, sections and list tables for generated reports
# ----------------------------------------------------------------------------

import textwrap


def wrapped(text, indent=""):
    return textwrap.wrap(text, 78, initial_indent=indent, subsequent_indent=" " * len(indent),
                         break_on_hyphens=False)


def paragraph(text):
    return wrapped(text) + [""]


def list_table(widths, header, rows):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for row in [header] + rows:
        lines += wrapped(row[0], "   * - ")
        for text in row[1:]:
            lines += wrapped(text, "     - ")
    return lines + [""]


def section(number, title):
    heading = f"{number}. {title}"
    return [heading, "=" * len(heading), ""]
