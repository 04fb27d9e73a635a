# Tables of the movable first band's runs, a scratch analysis

import argparse
import re
import sys
from pathlib import Path

SP_FIGURES = ("s11_first_min_ghz", "s11_first_min_offset_pct", "s11_second_min_ghz",
              "s11_second_min_offset_pct", "s21_low_db", "s11_low_db", "s21_fixed_db", "s11_fixed_db",
              "s21_second_db", "s11_second_db")
NF_FIGURES = ("nf_first_db", "nf_second_db")
HEADINGS = {
    "s11_first_min_ghz": "first min GHz", "s11_first_min_offset_pct": "first off %",
    "s11_second_min_ghz": "second min GHz", "s11_second_min_offset_pct": "second off %",
    "s21_low_db": "S21 0.8", "s11_low_db": "S11 0.8", "s21_fixed_db": "S21 0.9",
    "s11_fixed_db": "S11 0.9", "s21_second_db": "S21 second", "s11_second_db": "S11 second",
    "nf_first_db": "NF first", "nf_second_db": "NF second",
}
CORNER_ORDER = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot_low")


class TableError(Exception):
    pass


def figures(folder):
    log = folder / "post.log"
    if not log.is_file():
        raise TableError(f"{log}: post log is missing")
    values = {}
    for line in log.read_text().splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise TableError(f"{log}: {line.strip()!r} is not a number") from None
    return values


def setting(folder):
    match = re.match(r"(.+?)_band_([01])\.0_band_first_([01])\.0_", folder.name + "_")
    if not match:
        raise TableError(f"{folder}: folder name does not name corner, band and band_first")
    return match.group(1), int(match.group(2)), int(match.group(3))


def collect(out):
    rows = {}
    for bench, names in (("sp", SP_FIGURES), ("nf", NF_FIGURES)):
        bench_folder = out / "spec" / bench
        if not bench_folder.is_dir():
            continue
        for folder in sorted(bench_folder.iterdir()):
            values = figures(folder)
            missing = [name for name in names if name not in values]
            if missing:
                raise TableError(f"{folder}: post log lacks {', '.join(missing)}")
            rows.setdefault(setting(folder), {}).update({name: values[name] for name in names})
    if not rows:
        raise TableError(f"{out}: no sp or nf runs under spec/")
    return rows


def main():
    options = argparse.ArgumentParser(description="Markdown table of first-band sp and nf runs")
    options.add_argument("out", nargs="+", help="--out folders of signoff sim")
    args = options.parse_args()
    try:
        for out in map(Path, args.out):
            rows = collect(out)
            names = [name for name in SP_FIGURES + NF_FIGURES
                     if all(name in values for values in rows.values())]
            print(f"\n{out.name}\n")
            print("| corner | band | band_first | " + " | ".join(HEADINGS[name] for name in names) + " |")
            print("|---" * (3 + len(names)) + "|")
            for key in sorted(rows, key=lambda key: (key[2], key[1], CORNER_ORDER.index(key[0])
                                                     if key[0] in CORNER_ORDER else 9)):
                cells = [f"{rows[key][name]:.3f}" if name.endswith("ghz") else f"{rows[key][name]:.2f}"
                         for name in names]
                print(f"| {key[0]} | {key[1]} | {key[2]} | " + " | ".join(cells) + " |")
    except TableError as error:
        print(f"first_band_table: error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
