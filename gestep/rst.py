"""reStructuredText pieces for the generated reports, each a list of lines."""

import textwrap

WIDTH = 100


def list_table(header, body):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + body:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines


def heading(text, mark):
    return [text, mark * len(text), ""]


def paragraph(text):
    return textwrap.fill(text, width=WIDTH, break_long_words=False, break_on_hyphens=False).splitlines() + [""]


def bullet(text):
    return textwrap.fill(text, width=WIDTH, initial_indent="* ", subsequent_indent="  ", break_long_words=False,
                         break_on_hyphens=False).splitlines()
