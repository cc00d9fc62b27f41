def grid_table(header, body):
    cells = [header] + body
    widths = [max(len(row[column]) for row in cells) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(row):
        return "  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip()

    return [rule, line(header), rule] + [line(row) for row in body] + [rule, ""]


def heading(text, mark):
    return [text, mark * len(text), ""]
