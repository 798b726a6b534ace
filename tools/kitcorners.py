#!/usr/bin/env python3
"""The kit's corner values of res_high_po and cap_mim_m3_1, read from its parameter files, and
what they do to the RC product that sets the untrimmed period."""
import argparse
import os
import re
import sys
from pathlib import Path

# the continuous model files that signoff's header includes for each res and cap corner
FOLDER = Path("sky130A/libs.tech/combined/continuous")
PARAMETERS = {
    "rs": ("res", "sw_sky130_fd_pr__res_high_po_rs"),
    "head": ("res", "sw_poly_head_res"),
    "ca": ("cap", "sw_cap_mim_ca"),
    "dw": ("cap", "sw_cap_mim_dw"),
}
# the project's corners: process corner name, and the res and cap corner of each
CORNERS = (("tt", "nom", "nom"), ("ss_cold", "high", "high"), ("ff_hot", "low", "low"))
# a corner value as the kit writes it: {nominal+corner_factor*shift}, signoff setting corner_factor = 1
LINE = re.compile(r"^\.param\s+(\w+)\s*=\s*\{\s*([-+0-9.eE]+)\s*\+\s*corner_factor\s*\*\s*([-+0-9.eE]+)\s*\}")


class KitError(Exception):
    pass


def read_parameters(path, names):
    """Values of the named parameters in one parameter file, with corner_factor = 1."""
    try:
        text = path.read_text()
    except OSError as error:
        raise KitError(f"cannot read {path}: {error}")
    values = {}
    for line in text.splitlines():
        if not line.startswith(".param"):
            continue
        name = line.split()[1].split("=")[0] if len(line.split()) > 1 else ""
        if name not in names:
            continue
        match = LINE.match(line)
        if not match:
            raise KitError(f"{path}: unreadable line for {name}: {line.strip()}")
        try:
            values[name] = float(match.group(2)) + float(match.group(3))
        except ValueError:
            raise KitError(f"{path}: not a number for {name}: {line.strip()}")
    missing = [name for name in names if name not in values]
    if missing:
        raise KitError(f"{path} has no {', '.join(missing)}")
    return values


def corner_values(pdk_root):
    """rs (ohm/sq), head (factor), ca (F/m2 as the kit gives it per um2) and dw (m) at each corner."""
    folder = Path(pdk_root) / FOLDER
    table = {}
    for corner, res, cap in CORNERS:
        found = {}
        for kind, level in (("res", res), ("cap", cap)):
            names = [name for key, (family, name) in PARAMETERS.items() if family == kind]
            found.update(read_parameters(folder / f"parameters_{kind}_{level}.spice", names))
        table[corner] = {key: found[name] for key, (_, name) in PARAMETERS.items()}
    return table


def unit_capacitance(values, side_um):
    """The kit's cap_mim_m3_1 of a square unit: ca (w + dw) (l + dw)."""
    side = side_um + values["dw"] * 1e6
    return values["ca"] * side * side


def report(table, side_um):
    """Each corner's values, their change from tt, and the change of rs times the unit capacitance."""
    base = table["tt"]
    base_unit = unit_capacitance(base, side_um)
    lines = [f"corner   res_high_po_rs_ohm_sq  change_pct  poly_head_factor  cap_mim_ca_ff_um2  change_pct  "
             f"unit_{side_um:g}um_ff  change_pct  rs_c_change_pct"]
    products = {}
    for corner, _, _ in CORNERS:
        values = table[corner]
        unit = unit_capacitance(values, side_um)
        products[corner] = values["rs"] * unit
        lines.append(
            f"{corner:8s} {values['rs']:22.4g} {100 * (values['rs'] / base['rs'] - 1):+11.2f} "
            f"{values['head']:17.4g} {1e15 * values['ca']:18.4g} {100 * (values['ca'] / base['ca'] - 1):+11.2f} "
            f"{1e15 * unit:14.5g} {100 * (unit / base_unit - 1):+11.2f} "
            f"{100 * (products[corner] / (base['rs'] * base_unit) - 1):+15.2f}")
    ratio = products["ss_cold"] / products["ff_hot"]
    lines.append(f"rs_c_ratio_ss_cold_to_ff_hot = {ratio:.4g}")
    # a centring that scales every corner alike is best when the two ends lie equally far
    # from the target, which leaves (ratio - 1) / (ratio + 1) at both
    lines.append(f"best_centred_error_pct = {100 * (ratio - 1) / (ratio + 1):.3g}")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT"))
    parser.add_argument("--unit-um", type=float, default=13.5, help="side of the square timing capacitor unit")
    args = parser.parse_args()
    if not args.pdk_root:
        raise KitError("PDK_ROOT is not set; give --pdk-root")
    print(f"# written by tools/kitcorners.py from the kit's parameters_res_*.spice and parameters_cap_*.spice "
          f"({FOLDER}) with corner_factor = 1; the body's sheet resistance and the square capacitor unit with "
          f"its edge term, without the head resistance, temperature, supply or wiring")
    print(report(corner_values(args.pdk_root), args.unit_um))


if __name__ == "__main__":
    try:
        main()
    except KitError as error:
        print(f"kitcorners: {error}", file=sys.stderr)
        sys.exit(1)
