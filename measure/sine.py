import sys

from .codes import CODE_COLUMNS, read_conversions
from .records import RecordError, read_columns, run_folder, supply
from .spectrum import harmonics, sine_figures

RECORD = "sine.txt"
POINTS = 64
SIGNAL_BIN = 31  # 31/64 of 5 MS/s, 2.421875 MHz
SETTLED = 5e-9  # data read this long after valid rises


def main(points=POINTS, signal_bin=SIGNAL_BIN):
    folder = run_folder()
    columns = read_columns(folder / RECORD, CODE_COLUMNS)
    codes = [code for _, code in read_conversions(columns, supply(), SETTLED)]

    # the first conversion after reset is dropped
    if len(codes) < points + 1:
        raise RecordError(f"{len(codes)} conversions, {points + 1} needed")
    record = codes[1:points + 1]
    (folder / "sine_codes.txt").write_text("".join(f"{code}\n" for code in record))

    figures = sine_figures(record, signal_bin)
    for name in ("enob", "sndr_db", "sfdr_dbc"):
        print(f"{name} = {figures[name]:.4f}")
    if points > POINTS:
        for order, level in harmonics(record, signal_bin).items():
            print(f"hd{order}_dbc = {level:.2f}")


if __name__ == "__main__":
    try:
        main(*(int(value) for value in sys.argv[1:3]))
    except (RecordError, ValueError) as error:
        sys.exit(f"sine: {error}")
