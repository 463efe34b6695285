"""Figures of the whole-converter bench from its convert.tab (python3 -m meas.convert FOLDER prints them again)."""

import os
import sys

from meas import fit, power, table

RATE_HZ = 10e3
SHIFT_TOLERANCE_LSB = 4
VALUES_PF = (-1, -0.75, -0.5, -0.25, 0, 0.25, 0.5, 0.75, 1)
TRIM_ENDS = (-60, 60)
COLUMNS = ("d_pf", "trim", "code", "done", "decisions", "mts", "charge_c", "idle_current_a", "conversion_s", "vdd")
# a run for its codes alone has no charge or idle current
CODE_COLUMNS = tuple(name for name in COLUMNS if name not in ("charge_c", "idle_current_a"))
ENERGY_FIGURES = ("energy_max_pj", "idle_power_nw", "analog_power_uw")


def faults(rows, expected=()):
    """Conversions that are missing, did not finish, finished out of order, or whose trim moved the code the wrong
    way."""
    present = {(row["d_pf"], row["trim"]) for row in rows}
    count = sum(case not in present for case in expected)
    for row in rows:
        finished = row["done"] == 1 and 1 <= row["decisions"] <= 10 and (row["mts"] == 1 or row["decisions"] == 10)
        count += not finished

    plain = sorted((row for row in rows if row["trim"] == 0), key=lambda row: row["d_pf"])
    count += sum(later["code"] <= earlier["code"] for earlier, later in zip(plain, plain[1:]))

    reference = {row["d_pf"]: row["code"] for row in plain}
    for row in rows:
        if row["trim"] != 0:
            base = reference.get(row["d_pf"])
            count += base is None or abs(row["code"] - base - row["trim"]) > SHIFT_TOLERANCE_LSB
    return count


def summary(rows):
    plain = [row for row in rows if row["trim"] == 0]
    errors = fit.endpoint_errors([row["d_pf"] for row in plain], [row["code"] for row in plain])
    figures = {
        "errors": dict(zip((id(row) for row in plain), errors)),
        "function_faults": faults(rows, [(value, 0) for value in VALUES_PF] + [(0, trim) for trim in TRIM_ENDS]),
        "error_max_lsb": fit.worst(errors),
    }
    if "charge_c" not in rows[0]:
        return figures

    energies = [power.energy_pj(row["charge_c"], row["vdd"]) for row in rows]
    idle_w = [-row["idle_current_a"] * row["vdd"] for row in rows]
    if min(idle_w) < 0:
        raise ValueError("the supply took in current while idle; check the sign of its current")
    idle = sum(idle_w) / len(idle_w)
    longest = max(row["conversion_s"] for row in rows)
    return {
        **figures,
        "energies": energies,
        "energy_max_pj": max(energies),
        "idle_power_nw": idle * 1e9,
        "analog_power_uw": power.average_power(max(energies), idle, longest, RATE_HZ) * 1e6,
    }


def report(rows, figures):
    energies = figures.get("energies")
    lines = ["  d_pf  trim  code  error_lsb  decisions  mts" + ("  energy_pj" if energies else "")]
    for index, row in enumerate(rows):
        error = figures["errors"].get(id(row))
        shown = f"{error:+9.2f}" if error is not None else "        -"
        line = f"{row['d_pf']:+6.2f}  {row['trim']:+4.0f}  {row['code']:4.0f}  {shown}  {row['decisions']:9.0f}  {row['mts']:3.0f}"
        lines.append(line + (f"  {energies[index]:9.2f}" if energies else ""))
    names = ("function_faults", "error_max_lsb") + (ENERGY_FIGURES if energies else ())
    lines += [f"{name} = {figures[name]:.6g}" for name in names]
    return "\n".join(lines)


def main(folder):
    rows = table.read(os.path.join(folder, "convert.tab"), CODE_COLUMNS)
    print(report(rows, summary(rows)))


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR") or sys.argv[1])
    except (IndexError, ValueError) as error:
        sys.exit(f"convert: {error}")
