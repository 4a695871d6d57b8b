# KLayout Python (klayout -b -r gds_info.py -rd gds=X.gds -rd cell=NAME -rd report=OUT.txt)
# Lists every layer/datatype of cell NAME (with its subcells) as
#   LAYER/DATATYPE polygons x1 y1 x2 y2     (bbox in um)
import os
import klayout.db as db

lay = db.Layout()
lay.read(gds)
top = lay.cell(cell)
if top is None:
    raise RuntimeError('%s: no cell %s' % (gds, cell))
lines = []
for li in lay.layer_indexes():
    info = lay.get_info(li)
    r = db.Region(top.begin_shapes_rec(li))
    if r.is_empty() or r.count() == 0:
        continue
    b = r.bbox()
    lines.append('%d/%d %d %.3f %.3f %.3f %.3f' % (info.layer, info.datatype, r.count(),
                 b.left * lay.dbu, b.bottom * lay.dbu, b.right * lay.dbu, b.top * lay.dbu))
tmp = report + '.part'
with open(tmp, 'w') as f:
    f.write('\n'.join(lines) + '\n')
os.replace(tmp, report)
