import math
import os
import shutil
import struct
import subprocess
import tempfile
import zlib

CORNER_COLOURS = {"tt": "#1f5fa8", "ss_cold": "#2e8b3e", "ff_hot": "#c0392b"}
GRID = "#e4e4e4"
FONT = "DejaVu-Sans"
SIZE = 13


class ChartError(Exception):
    pass


def ticks(low, high, count=6):
    if not (math.isfinite(low) and math.isfinite(high)) or high <= low:
        raise ChartError(f"no axis spans {low} to {high}")
    raw = (high - low) / count
    power = 10 ** math.floor(math.log10(raw))
    step = min((power * factor for factor in (1, 2, 2.5, 5, 10)), key=lambda size: abs(math.log(size / raw)))
    first = math.ceil(low / step - 1e-9)
    last = math.floor(high / step + 1e-9)
    return [round(index * step, 10) for index in range(first, last + 1)]


def padded(values, share=0.05):
    low, high = min(values), max(values)
    if high == low:
        high, low = high + abs(high) * 0.01 + 1e-12, low - abs(low) * 0.01 - 1e-12
    margin = (high - low) * share
    return low - margin, high + margin


def label(value):
    text = f"{value:.6g}"
    return "0" if text == "-0" else text


def quoted(text):
    return "'" + text.replace("\\", "\\\\").replace("'", "\\'") + "'"


class Panel:
    def __init__(self, y_label, title=None, legend="upper left", legend_x=None):
        self.y_label = y_label
        self.title = title
        self.legend = legend
        self.legend_x = legend_x
        self.lines = []
        self.levels = []
        self.y_range = None

    def line(self, xs, ys, colour, legend=None, dashed=False, markers=False, width=2):
        if len(xs) != len(ys) or len(xs) < 2:
            raise ChartError(f"a line needs two or more points of x and y, got {len(xs)} and {len(ys)}")
        for value in list(xs) + list(ys):
            if not math.isfinite(value):
                raise ChartError("a line holds a value that is not finite")
        self.lines.append((list(xs), list(ys), colour, legend, dashed, markers, width))

    def level(self, value, text, colour="#707070"):
        self.levels.append((value, text, colour))


class Figure:
    def __init__(self, x_label, panels, width=720, panel_height=300):
        if not panels:
            raise ChartError("a figure needs a panel")
        self.x_label = x_label
        self.panels = panels
        self.width = width
        self.panel_height = panel_height
        self.left, self.right, self.top, self.bottom = 74, 24, 14, 40
        self.x_range = None

    def height(self):
        return self.top + self.bottom + len(self.panels) * self.panel_height

    def x_span(self):
        if self.x_range:
            return self.x_range
        values = [x for panel in self.panels for line in panel.lines for x in line[0]]
        if not values:
            raise ChartError("the figure has no line")
        return min(values), max(values)

    # The figure is drawn in ImageMagick's own vector language, because its SVG reader dropped
    # polylines, dash patterns and rotated text.
    def render(self):
        x_low, x_high = self.x_span()
        x_ticks = ticks(x_low, x_high)
        commands = [f"viewbox 0 0 {self.width} {self.height()}", "fill white",
                    f"rectangle 0,0 {self.width},{self.height()}", f"font {FONT}", f"font-size {SIZE}"]
        right = self.right + (60 if any(panel.levels for panel in self.panels) else 0)
        plot_left, plot_right = self.left, self.width - right

        def x_of(value):
            return plot_left + (value - x_low) / (x_high - x_low) * (plot_right - plot_left)

        for number, panel in enumerate(self.panels):
            panel_top = self.top + number * self.panel_height + (22 if panel.title else 8)
            panel_bottom = self.top + (number + 1) * self.panel_height - 22
            values = [y for line in panel.lines for y in line[1]] + [level[0] for level in panel.levels]
            if not values:
                raise ChartError("a panel has no line")
            y_low, y_high = panel.y_range or padded(values)
            y_ticks = ticks(y_low, y_high, 5)

            def y_of(value):
                return panel_bottom - (value - y_low) / (y_high - y_low) * (panel_bottom - panel_top)

            # grid and axes
            commands += ["fill transparent", f"stroke {GRID}", "stroke-width 1"]
            for value in x_ticks:
                commands.append(f"line {x_of(value):.1f},{panel_top} {x_of(value):.1f},{panel_bottom}")
            for value in y_ticks:
                commands.append(f"line {plot_left},{y_of(value):.1f} {plot_right},{y_of(value):.1f}")
            commands += ["stroke #404040", f"rectangle {plot_left},{panel_top} {plot_right},{panel_bottom}"]

            # tick labels
            commands += ["stroke transparent", "fill #202020", "text-anchor end"]
            for value in y_ticks:
                commands.append(f"text {plot_left - 6},{y_of(value) + 4:.1f} {quoted(label(value))}")
            if number == len(self.panels) - 1:
                commands.append("text-anchor middle")
                for value in x_ticks:
                    commands.append(f"text {x_of(value):.1f},{panel_bottom + 17} {quoted(label(value))}")
            if panel.title:
                commands += ["text-anchor start", f"text {plot_left},{panel_top - 7} {quoted(panel.title)}"]
            middle = (panel_top + panel_bottom) / 2
            commands += ["push graphic-context", f"translate 18,{middle:.1f}", "rotate -90", "text-anchor middle",
                         f"text 0,0 {quoted(panel.y_label)}", "pop graphic-context"]

            # levels
            for value, text, colour in panel.levels:
                commands += ["fill transparent", f"stroke {colour}", "stroke-width 1", "stroke-dasharray 6 4",
                             f"line {plot_left},{y_of(value):.1f} {plot_right},{y_of(value):.1f}",
                             "stroke-dasharray none", "stroke transparent", f"fill {colour}", "text-anchor start",
                             f"text {plot_right + 5},{y_of(value) + 4:.1f} {quoted(text)}"]

            # lines
            for xs, ys, colour, legend, dashed, markers, width in panel.lines:
                points = " ".join(f"{x_of(x):.1f},{y_of(y):.1f}" for x, y in zip(xs, ys))
                commands += ["fill transparent", f"stroke {colour}", f"stroke-width {width}",
                             "stroke-dasharray 5 3" if dashed else "stroke-dasharray none", f"polyline {points}",
                             "stroke-dasharray none"]
                if markers:
                    commands += ["stroke transparent", f"fill {colour}"]
                    for x, y in zip(xs, ys):
                        commands.append(f"circle {x_of(x):.1f},{y_of(y):.1f} {x_of(x) + 3:.1f},{y_of(y):.1f}")

            # legend
            entries = [(line[2], line[3], line[4]) for line in panel.lines if line[3]]
            if entries:
                box_width = 52 + 7.5 * max(len(entry[1]) for entry in entries)
                box_height = 8 + 17 * len(entries)
                box_left = plot_left + 6 if "left" in panel.legend else plot_right - 6 - box_width
                if panel.legend_x is not None:
                    box_left = plot_left + panel.legend_x * (plot_right - plot_left)
                box_top = panel_top + 6 if "upper" in panel.legend else panel_bottom - 6 - box_height
                commands += ["stroke #c0c0c0", "stroke-width 1", "fill white",
                             f"rectangle {box_left:.1f},{box_top:.1f} {box_left + box_width:.1f},{box_top + box_height:.1f}"]
                row = box_top + 17
                for colour, legend, dashed in entries:
                    commands += ["fill transparent", f"stroke {colour}", "stroke-width 2",
                                 "stroke-dasharray 5 3" if dashed else "stroke-dasharray none",
                                 f"line {box_left + 8:.1f},{row - 4:.1f} {box_left + 36:.1f},{row - 4:.1f}",
                                 "stroke-dasharray none", "stroke transparent", "fill #202020", "text-anchor start",
                                 f"text {box_left + 44:.1f},{row:.1f} {quoted(legend)}"]
                    row += 17

        bottom = self.height() - 12
        commands += ["stroke transparent", "fill #202020", "text-anchor middle",
                     f"text {(plot_left + plot_right) / 2:.1f},{bottom} {quoted(self.x_label)}"]
        return "\n".join(commands) + "\n"

    def save(self, path, note, limit_bytes=100_000):
        program = shutil.which("magick")
        if program is None:
            raise ChartError("ImageMagick's magick command is not installed")
        with tempfile.TemporaryDirectory() as folder:
            drawing = os.path.join(folder, "figure.mvg")
            with open(drawing, "w") as handle:
                handle.write(self.render())
            image = os.path.join(folder, "figure.png")
            command = [program, "-density", "96", f"MVG:{drawing}", "-strip", "-colors", "64", "-depth", "8",
                       f"PNG8:{image}"]
            result = subprocess.run(command, capture_output=True, text=True, timeout=120)
            if result.returncode != 0 or result.stderr.strip() or not os.path.exists(image):
                raise ChartError(f"magick failed: {result.stderr.strip() or result.returncode}")
            with open(image, "rb") as handle:
                data = handle.read()

        # The note goes in as a text chunk after the header, because -strip, which keeps the file
        # free of time stamps, also drops ImageMagick's own comment.
        header_end = 8 + 8 + 13 + 4
        if data[12:16] != b"IHDR":
            raise ChartError("magick wrote no PNG header")
        payload = b"Comment\x00" + note.encode()
        chunk = struct.pack(">I", len(payload)) + b"tEXt" + payload + \
            struct.pack(">I", zlib.crc32(b"tEXt" + payload) & 0xFFFFFFFF)
        data = data[:header_end] + chunk + data[header_end:]
        if len(data) > limit_bytes:
            raise ChartError(f"{path} would take {len(data)} bytes, over {limit_bytes}")
        with open(path, "wb") as handle:
            handle.write(data)
