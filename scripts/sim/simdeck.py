"""Deck pieces shared by the sim gate and the kind procedures: the cell wired by port role, kit
drivers on its inputs, loads on its outputs. Nothing here knows a cell or pin name: every
connection comes from the cell definition (scripts/cell/celldef.py)."""
import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import ngutil  # noqa: E402

# Every input of every cell is driven through the same kit gate pair (an ideal source on a
# diffusion input would hide what a real driver's resistance does to a GDI cell).
DRIVER = "sky130_fd_sc_hd__inv_1"
# ports of DRIVER in the kit's netlist order: A VGND VNB VPB VPWR Y
DRIVER_PORTS = ("A", "VGND", "VNB", "VPB", "VPWR", "Y")


def rails(cell, vpwr="vpwr", vgnd="0"):
    """Power and nwell pins to the supply net, ground and pwell to ground."""
    net = {"power": vpwr, "nwell": vpwr, "ground": vgnd, "pwell": vgnd}
    return {p.name: net[p.role] for p in cell.ports if p.role in net}


def driver(tag, src, dst, vpwr="vpwr", vgnd="0"):
    """src -> inv_1 -> inv_1 -> dst (same polarity as src)."""
    mid = f"drv_{tag}_m"
    out = []
    for k, (a, y) in enumerate(((src, mid), (mid, dst))):
        conn = {"A": a, "VGND": vgnd, "VNB": vgnd, "VPB": vpwr, "VPWR": vpwr, "Y": y}
        out.append(f"XDRV_{tag}_{k} {' '.join(conn[p] for p in DRIVER_PORTS)} {DRIVER}")
    return out


def pwl(times_values):
    return "PWL(" + " ".join(f"{t:.4f}n {v:.4g}" for t, v in times_values) + ")"


def steps_pwl(values, period, slew, vdd, delay):
    """A level per period (0/1); each change ramps over `slew` starting `delay` into the period."""
    pts = [(0.0, values[0] * vdd)]
    for k in range(1, len(values)):
        if values[k] != values[k - 1]:
            t0 = k * period + delay
            pts.append((t0, values[k - 1] * vdd))
            pts.append((t0 + slew, values[k] * vdd))
    return pwl(pts)


def dut(name, cell, pins, nets, vpwr="vpwr", vgnd="0", netlist="netlist"):
    """An instance of the cell, connected by position in the definition's port order (as every
    user of the cell connects it): signal pins to nets[pin], the rest by role. The netlist's
    .subckt line must name the definition's ports (a substrate port VSUBS that Magic may add
    after them goes to ground); if it orders them otherwise the cell is simply miswired, which
    the vectors then show."""
    conn = dict(rails(cell, vpwr, vgnd))
    conn.update(nets)
    check_ports(cell, pins, netlist)
    names = [p.name for p in cell.ports]
    it = iter(names)
    nets_in_order = ["0" if p.upper() == "VSUBS" and p not in names else conn[next(it)] for p in pins]
    return f"{name} {' '.join(nets_in_order)} {cell.name}"


def check_ports(cell, pins, netlist="netlist"):
    """The netlist's .subckt names the definition's ports (in any order; VSUBS may be added)."""
    names = [p.name for p in cell.ports]
    extra = [p for p in pins if p not in names]
    if sorted(p for p in pins if p in names) != sorted(names) or any(p.upper() != "VSUBS" for p in extra) \
            or len(pins) != len(set(pins)):
        raise ngutil.SimError(f"{netlist}: .subckt {cell.name} has ports {' '.join(pins)}; "
                              f"the definition {cell.path} gives {' '.join(names)}")


def port_order_ok(cell, pins):
    return [p for p in pins if p.upper() != "VSUBS"] == [p.name for p in cell.ports]


def header(title, corner, netlist_body, model_lib=ngutil.MODEL_LIB, kit_cells=ngutil.KIT_CELLS,
           drivers=True):
    lines = [f"* {title}", f".lib {model_lib} {corner['model']}"]
    if drivers:
        lines.append(f".include {kit_cells}")
    lines += [netlist_body, f".temp {corner['temp']:g}", ".option noinit"]
    return lines
