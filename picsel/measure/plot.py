from pathlib import Path

WIDTH, HEIGHT, MARGIN = 360, 240, 48


def panel(x0, times, values, top, title):
    """One SVG group: values against times, scaled to a panel of its own at x0, with its axis labels."""
    left, right = times[0], times[-1]
    width, height = WIDTH - 2 * MARGIN, HEIGHT - 2 * MARGIN
    span = top if top > 0 else 1.0
    bottom = min(0.0, float(values.min()))

    def x(t):
        return x0 + MARGIN + (t - left) / (right - left) * width

    def y(v):
        return MARGIN + height - (v - bottom) / (span - bottom) * height

    points = " ".join(f"{x(t):.1f},{y(v):.1f}" for t, v in zip(times, values))
    parts = [f'<text x="{x0 + WIDTH / 2}" y="20" text-anchor="middle">{title}</text>',
             f'<rect x="{x0 + MARGIN}" y="{MARGIN}" width="{width}" height="{height}" fill="none" stroke="#888"/>',
             f'<line x1="{x0 + MARGIN}" y1="{y(0):.1f}" x2="{x0 + MARGIN + width}" y2="{y(0):.1f}" stroke="#ccc"/>',
             f'<polyline points="{points}" fill="none" stroke="#b22" stroke-width="1.2"/>',
             f'<text x="{x0 + MARGIN - 4}" y="{MARGIN + 4}" text-anchor="end">{span * 1e6:.0f} uA</text>',
             f'<text x="{x0 + MARGIN - 4}" y="{y(0):.1f}" text-anchor="end">0</text>',
             f'<text x="{x0 + MARGIN}" y="{HEIGHT - MARGIN + 16}">{left * 1e9:.2f} ns</text>',
             f'<text x="{x0 + MARGIN + width}" y="{HEIGHT - MARGIN + 16}" text-anchor="end">{right * 1e9:.2f} ns</text>']
    return "\n".join(parts)


def current(path, waves, cell, corner, figures):
    """The DUT's supply current through each edge's charge window, as an SVG of two panels."""
    drawn = -waves["i(vdut)"]
    top = max(figures[edge]["peak"] for edge in ("rise", "fall")) * 1.1
    parts = []
    for number, edge in enumerate(("rise", "fall")):
        start, stop = figures[edge]["start"], figures[edge]["stop"]
        inside = (waves.time >= start) & (waves.time <= stop)
        parts.append(panel(number * WIDTH, waves.time[inside], drawn[inside], top,
                           f"{cell}, input {edge}, {corner}"))
    Path(path).write_text(f'<svg xmlns="http://www.w3.org/2000/svg" width="{2 * WIDTH}" height="{HEIGHT}" '
                          f'font-family="sans-serif" font-size="11">\n' + "\n".join(parts) + "\n</svg>\n")

