import math
import os
import re
import subprocess
import sys
import tempfile
import xml.etree.ElementTree as ET

from matplotlib import font_manager
from PIL import Image, ImageDraw, ImageFont

HERE = os.path.dirname(os.path.abspath(__file__))
LEAVES = ["bias", "envdet", "opamp", "pga_core", "comparator"]
PIXELS_PER_UNIT = 0.85
SUPERSAMPLE = 3
MARGIN = 20
COLORS = 16
# stroke widths in output pixels: wires, then everything else
WIRE_WIDTH = 1.6
LINE_WIDTH = 1.1
WIRE_LAYER = "l1"

# xschem sizes its box from the instances only; sheet texts are added from the file
# (DejaVu Sans: about 34 units a character and 62 a line at text size 1).
TCL = r"""
set dark_colorscheme 0
xschem build_colors
xschem load {%(sch)s}
xschem select_all
lassign [xschem get bbox_selected] x1 y1 x2 y2
xschem unselect_all
set f [open {%(sch)s}]
set body [read $f]
close $f
foreach {all text x y rot flip xs ys} [regexp -all -inline {\nT \{([^\}]*)\} (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)} $body] {
    set width 0
    set lines [split $text \n]
    foreach line $lines { set width [expr {max($width, [string length $line])}] }
    set x1 [expr {min($x1, $x)}]
    set y1 [expr {min($y1, $y)}]
    set x2 [expr {max($x2, $x + $width * $xs * 34)}]
    set y2 [expr {max($y2, $y + [llength $lines] * $ys * 62)}]
}
set x1 [expr {$x1 - 40}]; set y1 [expr {$y1 - 40}]
set x2 [expr {$x2 + 40}]; set y2 [expr {$y2 + 40}]
set w [expr {int(($x2 - $x1) * %(scale)s)}]
set h [expr {int(($y2 - $y1) * %(scale)s)}]
xschem print svg {%(svg)s} $w $h $x1 $y1 $x2 $y2
exit
"""


def write_svg(leaf, svg, work):
    sch = os.path.join(HERE, leaf + ".sch")
    tcl = os.path.join(work, leaf + ".tcl")
    with open(tcl, "w") as f:
        f.write(TCL % {"sch": sch, "svg": svg, "scale": PIXELS_PER_UNIT})
    os.makedirs(os.path.join(os.environ.get("HOME", "/tmp"), ".xschem"), exist_ok=True)
    subprocess.run(["xschem", "-x", "-q", "--rcfile", os.path.join(HERE, "xschemrc"),
                    "--tcl", "set svg_font_name {DejaVu Sans}", "--script", tcl],
                   check=True, stdout=subprocess.DEVNULL)
    if not os.path.exists(svg) or os.path.getsize(svg) == 0:
        raise SystemExit(f"xschem wrote no SVG for {leaf}")


def classes(style):
    """layer class -> (fill, fill opacity, stroke) from xschem's style block"""
    out = {}
    for name, body in re.findall(r"\.(l\d+)\{([^}]*)\}", style):
        props = dict((k.strip(), v.strip()) for k, v in re.findall(r"([\w-]+)\s*:\s*([^;]+);", body))
        out[name] = (props.get("fill", "none"), float(props.get("fill-opacity", "1")), props.get("stroke", "#000000"))
    return out


def rgb(color, opacity=1.0):
    r, g, b = (int(color[i:i + 2], 16) for i in (1, 3, 5))
    return tuple(int(round(255 - opacity * (255 - c))) for c in (r, g, b))


def arc(x0, y0, r, large, sweep, x1, y1, steps=24):
    """points of a circular SVG arc from (x0, y0) to (x1, y1), end points excluded"""
    mx, my = (x1 - x0) / 2, (y1 - y0) / 2
    half = math.hypot(mx, my)
    if half == 0:
        return []
    r = max(r, half)
    offset = math.sqrt(max(r * r - half * half, 0.0)) * (1 if large != sweep else -1)
    cx, cy = x0 + mx - offset * my / half, y0 + my + offset * mx / half
    a0, a1 = math.atan2(y0 - cy, x0 - cx), math.atan2(y1 - cy, x1 - cx)
    span = a1 - a0
    if sweep and span < 0:
        span += 2 * math.pi
    if not sweep and span > 0:
        span -= 2 * math.pi
    return [(cx + r * math.cos(a0 + span * i / steps), cy + r * math.sin(a0 + span * i / steps))
            for i in range(1, steps)]


def subpaths(d, k):
    """the polylines of an xschem path (absolute M, L, A and Z only)"""
    out, pts = [], []
    for cmd, args in re.findall(r"([MLAZmlaz])([^MLAZmlaz]*)", d):
        v = [float(t) for t in re.findall(r"-?\d+(?:\.\d+)?(?:e-?\d+)?", args)]
        if cmd in "Mm":
            if pts:
                out.append(pts)
            pts = [(v[0] * k, v[1] * k)]
            v = v[2:]
            cmd = "L"
        if cmd in "Ll":
            pts += [(v[i] * k, v[i + 1] * k) for i in range(0, len(v) - 1, 2)]
        elif cmd in "Aa":
            for i in range(0, len(v) - 6, 7):
                x1, y1 = v[i + 5] * k, v[i + 6] * k
                pts += arc(*pts[-1], v[i] * k, int(v[i + 3]), int(v[i + 4]), x1, y1) + [(x1, y1)]
        elif cmd in "Zz" and pts:
            pts.append(pts[0])
    if pts:
        out.append(pts)
    return out


def draw_text(image, x, y, angle, text, size, color, font_path):
    font = ImageFont.truetype(font_path, max(1, int(round(size))))
    if not angle:
        ImageDraw.Draw(image).text((x, y), text, fill=color, font=font, anchor="ls")
        return
    # draw about the anchor on a square patch, turn it, and put it back on the anchor
    side = int(font.getlength(text) + size) * 2 + 4
    patch = Image.new("RGBA", (side, side), (255, 255, 255, 0))
    ImageDraw.Draw(patch).text((side // 2, side // 2), text, fill=color + (255,), font=font, anchor="ls")
    patch = patch.rotate(-angle, resample=Image.BICUBIC, center=(side // 2, side // 2))
    image.paste(patch, (int(x) - side // 2, int(y) - side // 2), patch)


# ImageMagick's own SVG reader drops the stroke widths and gives up on the larger sheets. xschem writes
# only paths, circles and texts, so they are drawn here, at three times the size and then scaled down.
def render(svg, png):
    k = SUPERSAMPLE
    root = ET.parse(svg).getroot()
    ns = "{http://www.w3.org/2000/svg}"
    style = "".join(e.text or "" for e in root.iter(ns + "style"))
    layers = classes(style)
    width, height = int(float(root.get("width"))), int(float(root.get("height")))
    image = Image.new("RGB", (width * k, height * k), "white")
    draw = ImageDraw.Draw(image)
    font_path = font_manager.findfont(font_manager.FontProperties(family="DejaVu Sans"))
    for e in root:
        tag = e.tag.replace(ns, "")
        fill, opacity, stroke = layers.get(e.get("class"), ("none", 1.0, "#000000"))
        unfilled = "fill:none" in (e.get("style") or "")
        line = (WIRE_WIDTH if e.get("class") == WIRE_LAYER else LINE_WIDTH) * k
        if tag == "path":
            for pts in subpaths(e.get("d"), k):
                closed = len(pts) > 3 and pts[0] == pts[-1]
                if closed and fill != "none" and not unfilled:
                    draw.polygon(pts, fill=rgb(fill, opacity))
                draw.line(pts, fill=rgb(stroke), width=max(1, int(round(line))), joint="curve")
        elif tag == "circle":
            cx, cy, r = (float(e.get(a)) * k for a in ("cx", "cy", "r"))
            box = (cx - r, cy - r, cx + r, cy + r)
            if unfilled or fill == "none":
                draw.ellipse(box, outline=rgb(stroke), width=max(1, int(round(line))))
            else:
                draw.ellipse(box, fill=rgb(fill, opacity))
        elif tag == "text":
            move = re.search(r"translate\(([-\d.e]+),\s*([-\d.e]+)\)", e.get("transform", ""))
            turn = re.search(r"rotate\(([-\d.e]+)\)", e.get("transform", ""))
            x, y = float(move.group(1)) * k, float(move.group(2)) * k
            draw_text(image, x, y, float(turn.group(1)) if turn else 0.0, e.text or "",
                      float(e.get("font-size")) * k, rgb(e.get("fill", "#000000")), font_path)
    image = image.resize((width, height), Image.LANCZOS)
    # trim to the drawing
    box = Image.eval(image.convert("L"), lambda v: 255 - v).getbbox()
    if box:
        image = image.crop((max(0, box[0] - MARGIN), max(0, box[1] - MARGIN),
                            min(width, box[2] + MARGIN), min(height, box[3] + MARGIN)))
    image.quantize(colors=COLORS, dither=Image.Dither.NONE).save(png, optimize=True)


def main(argv):
    out = argv[1] if len(argv) > 1 else os.path.join(HERE, "..", "doc", "schematics")
    leaves = argv[2:] or LEAVES
    os.makedirs(out, exist_ok=True)
    with tempfile.TemporaryDirectory() as work:
        for leaf in leaves:
            svg = os.path.join(work, leaf + ".svg")
            write_svg(leaf, svg, work)
            png = os.path.join(out, leaf + ".png")
            render(svg, png)
            print(png)


if __name__ == "__main__":
    main(sys.argv)
