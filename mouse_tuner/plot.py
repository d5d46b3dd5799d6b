"""Line plots and histograms as plain SVG, so that the reports need no plotting package."""

import math

WIDTH, HEIGHT = 640, 400
MARGIN = {"left": 70, "right": 150, "top": 40, "bottom": 55}
COLOURS = ("#1f77b4", "#d62728", "#2ca02c", "#9467bd", "#ff7f0e", "#8c564b")


def _ticks(low, high, count=6):
    span = high - low
    step = 10 ** math.floor(math.log10(span / count))
    for factor in (1, 2, 5, 10):
        if span / (step * factor) <= count:
            step *= factor
            break
    first = math.ceil(low / step) * step
    return [round(first + index * step, 10) for index in range(int((high - first) / step + 1e-9) + 1)]


def lines(title, x_label, y_label, series, note="", zero=False, references=()):
    """SVG text of one or more (x, y) series. A series' points are joined in the order given.

    references are (label, y) pairs, drawn as dashed horizontal lines and kept inside the y range.
    """
    points = [(x, y) for xs, ys in series.values() for x, y in zip(xs, ys) if math.isfinite(y)]
    if not points:
        raise ValueError(f"{title}: nothing to plot")
    x_low, x_high = min(x for x, _ in points), max(x for x, _ in points)
    y_low, y_high = min(y for _, y in points), max(y for _, y in points)
    if zero:
        y_low, y_high = min(y_low, 0.0), max(y_high, 0.0)
    for label, level in references:
        if not math.isfinite(level):
            raise ValueError(f"{title}: the reference {label} is at {level}")
        y_low, y_high = min(y_low, level), max(y_high, level)
    pad = 0.05 * ((y_high - y_low) or 1.0)
    y_low, y_high = y_low - pad, y_high + pad
    if x_high == x_low:
        x_high = x_low + 1.0
    inner_w = WIDTH - MARGIN["left"] - MARGIN["right"]
    inner_h = HEIGHT - MARGIN["top"] - MARGIN["bottom"]

    def px(x):
        return MARGIN["left"] + (x - x_low) / (x_high - x_low) * inner_w

    def py(y):
        return MARGIN["top"] + (y_high - y) / (y_high - y_low) * inner_h

    out = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{WIDTH}" height="{HEIGHT}" font-family="sans-serif" '
           f'font-size="12">',
           f'<rect width="{WIDTH}" height="{HEIGHT}" fill="white"/>',
           f'<text x="{WIDTH / 2 - MARGIN["right"] / 2:.0f}" y="22" text-anchor="middle" font-size="14">{title}</text>',
           f'<rect x="{MARGIN["left"]}" y="{MARGIN["top"]}" width="{inner_w}" height="{inner_h}" fill="none" '
           f'stroke="black"/>']
    for tick in _ticks(x_low, x_high):
        out.append(f'<line x1="{px(tick):.1f}" y1="{MARGIN["top"] + inner_h}" x2="{px(tick):.1f}" '
                   f'y2="{MARGIN["top"] + inner_h + 5}" stroke="black"/>')
        out.append(f'<text x="{px(tick):.1f}" y="{MARGIN["top"] + inner_h + 18}" text-anchor="middle">{tick:g}</text>')
    for tick in _ticks(y_low, y_high):
        out.append(f'<line x1="{MARGIN["left"] - 5}" y1="{py(tick):.1f}" x2="{MARGIN["left"] + inner_w}" '
                   f'y2="{py(tick):.1f}" stroke="#dddddd"/>')
        out.append(f'<text x="{MARGIN["left"] - 8}" y="{py(tick) + 4:.1f}" text-anchor="end">{tick:g}</text>')
    if zero:
        out.append(f'<line x1="{MARGIN["left"]}" y1="{py(0):.1f}" x2="{MARGIN["left"] + inner_w}" y2="{py(0):.1f}" '
                   f'stroke="black" stroke-dasharray="4 3"/>')
    for label, level in references:
        out.append(f'<line x1="{MARGIN["left"]}" y1="{py(level):.1f}" x2="{MARGIN["left"] + inner_w}" '
                   f'y2="{py(level):.1f}" stroke="#555555" stroke-dasharray="6 4"/>')
        out.append(f'<text x="{MARGIN["left"] + inner_w - 4}" y="{py(level) - 4:.1f}" text-anchor="end" '
                   f'font-size="10" fill="#555555">{label}</text>')
    out.append(f'<text x="{MARGIN["left"] + inner_w / 2:.0f}" y="{HEIGHT - 15}" text-anchor="middle">{x_label}</text>')
    out.append(f'<text x="18" y="{MARGIN["top"] + inner_h / 2:.0f}" text-anchor="middle" '
               f'transform="rotate(-90 18 {MARGIN["top"] + inner_h / 2:.0f})">{y_label}</text>')
    for index, (name, (xs, ys)) in enumerate(series.items()):
        colour = COLOURS[index % len(COLOURS)]
        path = " ".join(f"{px(x):.1f},{py(y):.1f}" for x, y in zip(xs, ys) if math.isfinite(y))
        out.append(f'<polyline points="{path}" fill="none" stroke="{colour}" stroke-width="2"/>')
        for x, y in zip(xs, ys):
            if math.isfinite(y):
                out.append(f'<circle cx="{px(x):.1f}" cy="{py(y):.1f}" r="3" fill="{colour}"/>')
        legend_y = MARGIN["top"] + 15 + 18 * index
        out.append(f'<line x1="{WIDTH - MARGIN["right"] + 10}" y1="{legend_y}" x2="{WIDTH - MARGIN["right"] + 30}" '
                   f'y2="{legend_y}" stroke="{colour}" stroke-width="2"/>')
        out.append(f'<text x="{WIDTH - MARGIN["right"] + 35}" y="{legend_y + 4}">{name}</text>')
    if note:
        out.append(f'<text x="{MARGIN["left"]}" y="{HEIGHT - 2}" font-size="10" fill="#555555">{note}</text>')
    out.append("</svg>")
    return "\n".join(out) + "\n"


# HISTOGRAMS

def _edge(index, width):
    return round(index * width, 10)


def bins(values, width):
    """(lower edge, count) of every bin from the lowest value's to the highest's, the edges at
    multiples of width. A value on an edge counts in the bin above it."""
    if not (math.isfinite(width) and width > 0):
        raise ValueError(f"the bin width must be positive, not {width}")
    values = [float(value) for value in values]
    if not values:
        raise ValueError("no value to count")
    for value in values:
        if not math.isfinite(value):
            raise ValueError(f"can't count {value} in a bin")

    # The quotient can round to either side of an edge (0.3 / 0.1), so the index is set by the edges as printed.
    counts = {}
    for value in values:
        index = math.floor(value / width)
        if value >= _edge(index + 1, width):
            index += 1
        elif value < _edge(index, width):
            index -= 1
        counts[index] = counts.get(index, 0) + 1
    return [(_edge(index, width), counts.get(index, 0)) for index in range(min(counts), max(counts) + 1)]


def histogram(title, x_label, y_label, values, width, note="", references=()):
    """SVG text of the values counted in bins of the given width.

    references are (label, x) pairs, drawn as dashed vertical lines and kept inside the x range.
    """
    if not values:
        raise ValueError(f"{title}: nothing to plot")
    counted = bins(values, width)
    x_low, x_high = counted[0][0], counted[-1][0] + width
    for label, level in references:
        if not math.isfinite(level):
            raise ValueError(f"{title}: the reference {label} is at {level}")
        x_low, x_high = min(x_low, level), max(x_high, level)
    x_low, x_high = x_low - width, x_high + width
    y_high = 1.1 * max(count for _, count in counted)
    margin = {**MARGIN, "right": 30}
    inner_w = WIDTH - margin["left"] - margin["right"]
    inner_h = HEIGHT - margin["top"] - margin["bottom"]

    def px(x):
        return margin["left"] + (x - x_low) / (x_high - x_low) * inner_w

    def py(y):
        return margin["top"] + (y_high - y) / y_high * inner_h

    out = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{WIDTH}" height="{HEIGHT}" font-family="sans-serif" '
           f'font-size="12">',
           f'<rect width="{WIDTH}" height="{HEIGHT}" fill="white"/>',
           f'<text x="{WIDTH / 2:.0f}" y="22" text-anchor="middle" font-size="14">{title}</text>']

    # AXES
    for tick in _ticks(x_low, x_high):
        out.append(f'<line x1="{px(tick):.1f}" y1="{margin["top"] + inner_h}" x2="{px(tick):.1f}" '
                   f'y2="{margin["top"] + inner_h + 5}" stroke="black"/>')
        out.append(f'<text x="{px(tick):.1f}" y="{margin["top"] + inner_h + 18}" text-anchor="middle">{tick:g}</text>')
    for tick in _ticks(0.0, y_high):
        if tick != int(tick):
            continue
        out.append(f'<line x1="{margin["left"] - 5}" y1="{py(tick):.1f}" x2="{margin["left"] + inner_w}" '
                   f'y2="{py(tick):.1f}" stroke="#dddddd"/>')
        out.append(f'<text x="{margin["left"] - 8}" y="{py(tick) + 4:.1f}" text-anchor="end">{tick:g}</text>')
    out.append(f'<text x="{margin["left"] + inner_w / 2:.0f}" y="{HEIGHT - 15}" text-anchor="middle">{x_label}</text>')
    out.append(f'<text x="18" y="{margin["top"] + inner_h / 2:.0f}" text-anchor="middle" '
               f'transform="rotate(-90 18 {margin["top"] + inner_h / 2:.0f})">{y_label}</text>')

    # BARS
    for edge, count in counted:
        if count:
            out.append(f'<rect x="{px(edge):.1f}" y="{py(count):.1f}" width="{px(edge + width) - px(edge):.1f}" '
                       f'height="{py(0) - py(count):.1f}" fill="{COLOURS[0]}" stroke="white"/>')
    out.append(f'<rect x="{margin["left"]}" y="{margin["top"]}" width="{inner_w}" height="{inner_h}" fill="none" '
               f'stroke="black"/>')

    for label, level in references:
        out.append(f'<line x1="{px(level):.1f}" y1="{margin["top"]}" x2="{px(level):.1f}" '
                   f'y2="{margin["top"] + inner_h}" stroke="#555555" stroke-dasharray="6 4"/>')
        out.append(f'<text x="{px(level) - 4:.1f}" y="{margin["top"] + 14}" text-anchor="end" font-size="10" '
                   f'fill="#555555">{label}</text>')
    if note:
        out.append(f'<text x="{margin["left"]}" y="{HEIGHT - 2}" font-size="10" fill="#555555">{note}</text>')
    out.append("</svg>")
    return "\n".join(out) + "\n"
