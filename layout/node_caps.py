import re
import subprocess
import sys
import tempfile

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18, "": 1.0}


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not match:
        raise ValueError(f"not a capacitance: {text}")
    number, unit = match.groups()
    unit = unit.lower().removesuffix("f") if unit.lower() not in UNITS else unit.lower()
    if unit not in UNITS:
        raise ValueError(f"unknown unit in {text}")
    return float(number) * UNITS[unit]


def node_caps(path):
    """Extracted wiring capacitance on each ring node ph0 to ph14, in fF, whatever the far side."""
    total = {f"ph{k}": 0.0 for k in range(15)}
    found = False
    with open(path) as netlist:
        for line in netlist:
            fields = line.split()
            if not fields or fields[0][0] not in "cC" or len(fields) < 4:
                continue
            found = True
            for node in fields[1:3]:
                if node in total:
                    total[node] += value(fields[3]) * 1e15
    if not found:
        raise ValueError(f"{path} holds no capacitor")
    return total


def bar_chart(labels, values, svg):
    width, height, left, bottom, top = 640, 320, 60, 70, 30
    scale = (height - bottom - top) / (max(values) * 1.1)
    step = (width - left - 20) / len(values)
    colours = ["#1f77b4", "#ff7f0e", "#2ca02c"]
    parts = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{width}" height="{height}" font-family="DejaVu Sans" font-size="11">',
             f'<rect width="{width}" height="{height}" fill="white"/>',
             f'<text x="{width / 2}" y="18" text-anchor="middle" font-size="13">Cyc-CRO ring nodes, extracted wiring capacitance (fF)</text>',
             f'<line x1="{left}" y1="{height - bottom}" x2="{width - 20}" y2="{height - bottom}" stroke="black"/>',
             f'<line x1="{left}" y1="{top}" x2="{left}" y2="{height - bottom}" stroke="black"/>']
    tick = 5 if max(values) > 10 else 1
    for mark in range(0, int(max(values) * 1.1) + 1, tick):
        y = height - bottom - mark * scale
        parts.append(f'<line x1="{left - 4}" y1="{y:.1f}" x2="{left}" y2="{y:.1f}" stroke="black"/>')
        parts.append(f'<text x="{left - 7}" y="{y + 4:.1f}" text-anchor="end">{mark}</text>')
    for index, (label, fF) in enumerate(zip(labels, values)):
        x = left + index * step + step * 0.15
        y = height - bottom - fF * scale
        parts.append(f'<rect x="{x:.1f}" y="{y:.1f}" width="{step * 0.7:.1f}" height="{fF * scale:.1f}" fill="{colours[index // 5]}"/>')
        parts.append(f'<text x="{x + step * 0.35:.1f}" y="{y - 3:.1f}" text-anchor="middle" font-size="9">{fF:.1f}</text>')
        parts.append(f'<text x="{x + step * 0.35:.1f}" y="{height - bottom + 14}" text-anchor="middle" font-size="9">{label}</text>')
    for ring in range(3):
        centre = left + (ring * 5 + 2.5) * step
        parts.append(f'<text x="{centre:.1f}" y="{height - bottom + 34}" text-anchor="middle" fill="{colours[ring]}">ring {ring}</text>')
    parts.append("</svg>")
    with open(svg, "w") as out:
        out.write("\n".join(parts))


def main():
    netlist, png = sys.argv[1], sys.argv[2]
    total = node_caps(netlist)
    labels = [f"V({ring},{stage})" for ring in range(3) for stage in range(5)]
    values = [total[f"ph{5 * ring + stage}"] for ring in range(3) for stage in range(5)]
    for label, fF in zip(labels, values):
        print(f"{label} = {fF:.2f} fF")
    with tempfile.TemporaryDirectory() as folder:
        svg = f"{folder}/node_caps.svg"
        bar_chart(labels, values, svg)
        subprocess.run(["magick", svg, png], check=True)
    print(f"wrote {png}")


if __name__ == "__main__":
    main()
