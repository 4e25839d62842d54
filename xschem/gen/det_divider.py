"""Types out the equal-unit reference divider of julbar_det.sch (the RD0 to RD21 block)."""

UNITS = 22
PER_ROW = 11


def net_above(unit):
    return "VREF" if unit == 0 else "tap" if unit == 1 else f"div{unit - 1}"


def net_below(unit):
    return "tap" if unit == 0 else "div_foot" if unit == UNITS - 1 else f"div{unit}"


def lines():
    for unit in range(UNITS):
        x = 2100 + 200 * (unit % PER_ROW)
        y = -900 + 300 * (unit // PER_ROW)
        label = 100 + 3 * unit
        yield (f"C {{sky130_fd_pr/res_high_po_0p35.sym}} {x} {y} 0 0 "
               f"{{name=RD{unit} L=20 model=res_high_po_0p35 spiceprefix=X mult=1}}")
        yield f"C {{lab_pin.sym}} {x} {y - 30} 0 0 {{name=l{label} lab={net_above(unit)}}}"
        yield f"C {{lab_pin.sym}} {x} {y + 30} 0 0 {{name=l{label + 1} lab={net_below(unit)}}}"
        yield f"C {{lab_pin.sym}} {x - 20} {y} 0 0 {{name=l{label + 2} lab=VSS}}"


if __name__ == "__main__":
    print("\n".join(lines()))
