"""Small line plots written as PNG with numpy and zlib alone."""

import struct
import zlib

import numpy as np

# 3x5 glyphs, rows top to bottom, three bits a row
GLYPHS = {
    "0": "111101101101111", "1": "010110010010111", "2": "111001111100111", "3": "111001111001111",
    "4": "101101111001001", "5": "111100111001111", "6": "111100111101111", "7": "111001010010010",
    "8": "111101111101111", "9": "111101111001111", ".": "000000000000010", "-": "000000111000000",
    " ": "000000000000000", "(": "010100100100010", ")": "010001001001010", "/": "001001010100100",
    "A": "010101111101101", "B": "110101110101110", "C": "111100100100111", "D": "110101101101110",
    "E": "111100110100111", "F": "111100110100100", "G": "111100101101111", "H": "101101111101101",
    "I": "111010010010111", "K": "101101110101101", "L": "100100100100111", "M": "101111111101101",
    "N": "110101101101101", "O": "111101101101111", "P": "111101111100100", "R": "110101110101101",
    "S": "111100111001111", "T": "111010010010010", "U": "101101101101111", "V": "101101101101010",
    "X": "101101010101101", "Y": "101101010010010", "Z": "111001010100111",
}
COLOURS = {"black": (0, 0, 0), "grey": (200, 200, 200), "blue": (31, 96, 180), "red": (200, 40, 40),
           "green": (40, 140, 60), "orange": (230, 130, 0)}


class Canvas:
    def __init__(self, width, height):
        self.pixels = np.full((height, width, 3), 255, dtype=np.uint8)

    def dot(self, x, y, colour):
        height, width, _ = self.pixels.shape
        if 0 <= x < width and 0 <= y < height:
            self.pixels[y, x] = COLOURS[colour]

    def line(self, x0, y0, x1, y1, colour):
        steps = int(max(abs(x1 - x0), abs(y1 - y0))) + 1
        for x, y in zip(np.linspace(x0, x1, steps + 1), np.linspace(y0, y1, steps + 1)):
            self.dot(int(round(x)), int(round(y)), colour)

    def text(self, x, y, words, colour="black", scale=2):
        for index, character in enumerate(words.upper()):
            glyph = GLYPHS.get(character, GLYPHS[" "])
            for bit, value in enumerate(glyph):
                if value == "1":
                    row, column = divmod(bit, 3)
                    for dy in range(scale):
                        for dx in range(scale):
                            self.dot(x + index * 4 * scale + column * scale + dx, y + row * scale + dy, colour)

    def png(self):
        height, width, _ = self.pixels.shape
        raw = b"".join(b"\x00" + self.pixels[row].tobytes() for row in range(height))

        def chunk(kind, data):
            return struct.pack(">I", len(data)) + kind + data + struct.pack(">I", zlib.crc32(kind + data))

        header = struct.pack(">IIBBBBB", width, height, 8, 2, 0, 0, 0)
        return b"\x89PNG\r\n\x1a\n" + chunk(b"IHDR", header) + chunk(b"IDAT", zlib.compress(raw, 9)) \
            + chunk(b"IEND", b"")


def line_plot(path, series, x_range, y_range, x_ticks, y_ticks, x_label, y_label, size=(640, 360)):
    """series: (x, y, colour, name) tuples, drawn inside the ranges with labelled ticks."""
    width, height = size
    left, right, top, bottom = 70, 20, 20, 50
    canvas = Canvas(width, height)

    def to_pixel(x, y):
        column = left + (x - x_range[0]) / (x_range[1] - x_range[0]) * (width - left - right)
        row = height - bottom - (y - y_range[0]) / (y_range[1] - y_range[0]) * (height - top - bottom)
        return column, row

    for tick in x_ticks:
        column, _ = to_pixel(tick, y_range[0])
        canvas.line(column, top, column, height - bottom, "grey")
        canvas.text(int(column) - 8, height - bottom + 8, f"{tick:g}")
    for tick in y_ticks:
        _, row = to_pixel(x_range[0], tick)
        canvas.line(left, row, width - right, row, "grey")
        canvas.text(8, int(row) - 5, f"{tick:g}")
    canvas.line(left, top, left, height - bottom, "black")
    canvas.line(left, height - bottom, width - right, height - bottom, "black")
    canvas.text(left + (width - left - right) // 2 - 20, height - 20, x_label)
    canvas.text(8, 4, y_label)

    for index, (xs, ys, colour, name) in enumerate(series):
        inside = (xs >= x_range[0]) & (xs <= x_range[1])
        columns, rows = to_pixel(np.asarray(xs)[inside], np.clip(np.asarray(ys)[inside], *y_range))
        for column0, row0, column1, row1 in zip(columns[:-1], rows[:-1], columns[1:], rows[1:]):
            canvas.line(column0, row0, column1, row1, colour)
        canvas.text(width - right - 90, top + 6 + 14 * index, name, colour)

    with open(path, "wb") as handle:
        handle.write(canvas.png())
