# KLayout (klayout -b -r pins_to_drawing.py -rd input=IN.gds -rd output=OUT.gds):
# the flow draws the IO pin stubs on the pin purpose (datatype 16) only; the DRC deck looks at the
# drawing purpose (datatype 20), so copy li1..met5 pins onto drawing before the check.
import os
import sys
import pya

PIN_LAYERS = (67, 68, 69, 70, 71, 72)  # li1, met1, met2, met3, met4, met5


def main():
    src = globals().get("input")
    dst = globals().get("output")
    if not src or not dst:
        sys.stderr.write("pins_to_drawing.py: need -rd input=<gds> -rd output=<gds>\n")
        sys.exit(2)
    if not os.path.isfile(src):
        sys.stderr.write("pins_to_drawing.py: cannot read %s\n" % src)
        sys.exit(2)
    layout = pya.Layout()
    layout.read(src)
    copied = 0
    for layer in PIN_LAYERS:
        pin = layout.find_layer(layer, 16)
        if pin is None:
            continue
        drawing = layout.layer(layer, 20)
        for cell in layout.each_cell():
            shapes = cell.shapes(pin)
            copied += shapes.size()
            cell.shapes(drawing).insert(shapes)
    tmp = dst + ".tmp.gds"
    layout.write(tmp)
    os.replace(tmp, dst)
    print("pins_to_drawing: copied %d pin shapes to datatype 20" % copied)


main()
