"""Writes doc/crossings.md from the logs that make crossings leaves in build/crossings.

Run as `python3 crossings/report.py` from the project's root after `make crossings`.
"""

import re
import sys
from pathlib import Path

CORNERS = {
    "ss_cold_vddhigh": "ss, 1.89 V, -40 C, res and cap high",
    "ff_hot_vddlow": "ff, 1.71 V, 85 C, res and cap low",
    "ss_cold_caplow": "ss, 1.71 V, -40 C, res and cap low",
    "ss_hot_caplow": "ss, 1.71 V, 85 C, res and cap low",
    "ff_cold_caphigh": "ff, 1.89 V, -40 C, res and cap high",
    "ff_hot_caphigh": "ff, 1.71 V, 85 C, res and cap high",
}

# column heading, bench, figure, how several values are shown
COLUMNS = [
    ("Gain (mV/fC)", "pulse", "gain_mv_fc", "range"),
    ("Rise (ns)", "pulse", "rise_ns", "one"),
    ("Rise ratio", "pulse", "rise_ratio", "one"),
    ("PM csa on, off (deg)", "loop", ("pm_csa_on_deg", "pm_csa_off_deg"), "pair"),
    ("PM buffer (deg)", "loop", "pm_buffer_deg", "low"),
    ("1 - Ab at crossover (%)", "loop", "one_minus_ab_pct", "one"),
    ("PM quarter range on, off (deg)", "loop", ("pm_csa_on_lo_deg", "pm_csa_off_lo_deg"), "pair"),
    ("Quarter gain (mV/fC)", "range", "gain_lo_mv_fc", "range"),
    ("Range ratio", "range", "range_ratio", "one"),
    ("Quarter overshoot (%)", "range", "overshoot_lo_pct", "high"),
    ("Power (mW)", "power", "supply_mw", "one"),
    ("Start-up (ms)", "startup", "ready_ms", "one"),
    ("Code 15 (pC)", "inject", "q_code15_pc", "one"),
    ("Bit weights (%)", "inject", "bit_weight_error_pct", "one"),
    ("Bit 3 over 8 bit 0", "inject", "bit3_ratio", "one"),
    ("Amp UGF (MHz)", "amp", "ugf_mhz", "one"),
    ("Buffer 1 - Ab at 10 MHz (%)", "buffer", "one_minus_ab_pct", "one"),
    ("Cf ratio", "feedback", "cf_ratio", "one"),
    ("Cf with S on over off", "feedback", "cap_ratio_lo", "one"),
    ("VCM (V)", "bias", "vcm_v", "one"),
]

LINE = re.compile(r"^(\w+) (\w+): (.*)$")


def figures(folder):
    """Figures by corner and bench, from the first line that each bench prints."""
    found = {}
    for log in sorted(Path(folder).glob("*.log")):
        for line in log.read_text().splitlines():
            match = LINE.match(line)
            if not match or match.group(2) not in CORNERS:
                continue
            bench, corner, rest = match.groups()
            values = {}
            for item in rest.split(", "):
                name, _, value = item.partition("=")
                values[name] = [float(word) for word in value.split("..")]
            found.setdefault(corner, {})[bench] = values
    return found


def cell(values, bench, figure, style):
    if bench not in values:
        raise SystemExit(f"no {bench} figures in the logs")
    if style == "pair":
        return ", ".join(f"{values[bench][name][0]:.4g}" for name in figure)
    numbers = values[bench][figure]
    if style == "range":
        return f"{min(numbers):.4g} to {max(numbers):.4g}"
    if style == "low":
        return f"{min(numbers):.4g}"
    if style == "high":
        return f"{max(numbers):.4g}"
    return f"{numbers[0]:.4g}"


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else "build/crossings")
    found = figures(folder)
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        print(f"no figures for {', '.join(missing)} in {folder}", file=sys.stderr)
        return 1

    lines = ["| Crossing | Conditions | " + " | ".join(heading for heading, *_ in COLUMNS) + " |",
             "|---" * (len(COLUMNS) + 2) + "|"]
    for corner, conditions in CORNERS.items():
        row = [cell(found[corner], bench, figure, style) for _, bench, figure, style in COLUMNS]
        lines.append(f"| {corner} | {conditions} | " + " | ".join(row) + " |")
    table = "\n".join(lines)

    template = Path("crossings/crossings.md.in").read_text()
    Path("doc/crossings.md").write_text(template.replace("@TABLE@", table))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
