import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import calibration  # noqa: E402
from measure.codes import BITS, rising_edges, value_at  # noqa: E402
from measure.linearity import largest  # noqa: E402
from measure.records import RecordError, read_columns  # noqa: E402
from model.extract import ROOT, ExtractionError, prepare, run_deck, signoff_file  # noqa: E402

LSB = 1.2 / 256
FRAME = 200e-9
SERVO_START = 251e-9      # first tester frame's tracking start
REPORT = 9 * FRAME + 150e-9  # from a code's first frame to the read of its estimate
HOLDING = 0.5

# PROCEDURES
# The whole procedure fits the chosen codes and converts the dc bench's eight inputs, whose codes'
# transitions it servos as well. The midscale one fits the 15 codes next to midscale alone and
# converts the centres of the four codes whose transitions are among them, in about 40% of the time.
# Codes 0 and 255 have open bins and no centre, so they are converted but not compared.
MIDSCALE_CODES = [128, 64, 192] + [128 + sign * 2 ** group for group in range(6) for sign in (-1, 1)]
PROCEDURES = {
    "whole": (calibration.CHOSEN_CODES, [0, 255, 5, 250, 37, 201, 101, 150]),
    "midscale": (MIDSCALE_CODES, [0, 255, 126, 129, 127, 128]),
}


def inner(dc_codes):
    return [code for code in dc_codes if 0 < code < 255]


def servo_codes(fit_codes, dc_codes):
    return list(dict.fromkeys(fit_codes + [code + step for code in inner(dc_codes) for step in (0, 1)]))

# DC deck timing: the port is written one register a cycle after reset, and the levels start two
# frames later, so that no DC frame sees a write.
DC_START = 265e-9 + 2 * FRAME
FIRST_WRITE = 132e-9      # 8 ns after a falling clock edge, well after the reset's release
CYCLE = 20e-9
SETTLED = 5e-9
SAMPLE_TO_VALID = 160e-9
TRACK = 40e-9
GUARD = 2e-9
CAL_DELAY = CYCLE         # cal_valid follows valid by one cycle

CAL_PINS = ["cal_we"] + [f"ca{bit}" for bit in range(3, -1, -1)] + [f"cw{bit}" for bit in range(11, -1, -1)]
CAL_CODE = [f"v(cc{bit})" for bit in range(11, -1, -1)]
DATA = [f"v(d{bit})" for bit in range(BITS - 1, -1, -1)]


# SERVO
def servo(folder, header, netlist, codes):
    (folder / "servo").mkdir(parents=True, exist_ok=True)
    (folder / "servo" / "calibration_codes.hex").write_text("".join(f"{code:02x}\n" for code in codes))
    text = (ROOT / "benches" / "calibration_servo.sp").read_text().replace("$CODES", str(len(codes)))
    run_deck("servo", prepare(text, header, netlist, folder), folder)

    columns = read_columns(folder / "servo" / "calibration_servo.txt", ["v(input_lsb)", "v(holding)"])
    times = columns["time"]
    transitions = {}
    for index, code in enumerate(codes):
        at = SERVO_START + index * 10 * FRAME + REPORT
        if value_at(times, columns["v(holding)"], at) < HOLDING:
            raise RecordError(f"the input held no estimate when code {code} was read")
        level = value_at(times, columns["v(input_lsb)"], at)
        if abs(level - (code - 128)) > 510 / 128:
            raise RecordError(f"transition of code {code} at {level:.4f} LSB is at the edge of the search window")
        transitions[code] = level
    return transitions


# DC CONVERSIONS WITH THE REGISTERS WRITTEN
def pwl(points):
    return " ".join(f"{time * 1e9:.3f}n {value}" for time, value in points)


def port_sources(words):
    """PWL sources that write each register in turn, set mid low phase and taken at the next falling edge."""
    levels = {pin: [(0.0, "0")] for pin in CAL_PINS}
    for address, word in enumerate(words):
        start = FIRST_WRITE + address * CYCLE
        bits = {"cal_we": 1}
        bits.update({f"ca{bit}": address >> bit & 1 for bit in range(4)})
        bits.update({f"cw{bit}": word >> bit & 1 for bit in range(12)})
        for pin in CAL_PINS:
            levels[pin].append((start, levels[pin][-1][1]))
            levels[pin].append((start + 0.1e-9, "{vdd}" if bits[pin] else "0"))
    end = FIRST_WRITE + len(words) * CYCLE
    lines = []
    for pin in CAL_PINS:
        points = levels[pin] + [(end, levels[pin][-1][1]), (end + 0.1e-9, "0")]
        lines.append(f"v{pin} {pin}_s 0 pwl({pwl(points)})")
        lines.append(f"r{pin} {pin}_s {pin} 50")
    return lines


def dc_deck(words, dc_codes):
    inputs = [(code - 127.5) * LSB for code in dc_codes]
    points_p, points_n = [], []
    for index, level in enumerate(inputs):
        start = 0.0 if index == 0 else DC_START + index * FRAME
        end = DC_START + (index + 1) * FRAME - 0.1e-9 if index < len(inputs) - 1 else DC_START + 10 * FRAME
        points_p += [(start, f"{{0.9 + {level / 2:.7f}}}"), (end, f"{{0.9 + {level / 2:.7f}}}")]
        points_n += [(start, f"{{0.9 - {level / 2:.7f}}}"), (end, f"{{0.9 - {level / 2:.7f}}}")]
    stop = DC_START + (len(inputs) + 1) * FRAME + 40e-9
    saved = " ".join(DATA + ["v(valid)"] + CAL_CODE + ["v(cal_valid)", "v(vinp_s)", "v(vinn_s)"])
    return "\n".join([
        "Hokan-Monitor calibration_dc: register writes, then DC inputs read with cal_code",
        ".include netlist/wires.spice",
        ".include netlist/comparator.spice",
        ".include netlist/control_cosim.spice",
        ".include netlist/hokan_analog.spice",
        ".include netlist/hokan_adc.spice",
        ".include benches/bench_sources.spice",
        ".include benches/boot_low.spice",
        "",
        "* TESTER PINS",
        "vtester tester_s 0 0",
        "rtest_mode tester_s test_mode 50",
        *[f"rtc{bit} tester_s tc{bit} 50" for bit in range(7, -1, -1)],
        "",
        "* CALIBRATION PORT",
        *port_sources(words),
        "",
        "* INPUT",
        f"vinp vinp_s 0 pwl({pwl(points_p)})",
        "rinp vinp_s vinp 50",
        f"vinn vinn_s 0 pwl({pwl(points_n)})",
        "rinn vinn_s vinn 50",
        "",
        "* CONVERTER",
        "xadc vinp vinn vrefp vrefn ibias clk rst_n test_mode tc7 tc6 tc5 tc4 tc3 tc2 tc1 tc0",
        "+ boot cal_we ca3 ca2 ca1 ca0 cw11 cw10 cw9 cw8 cw7 cw6 cw5 cw4 cw3 cw2 cw1 cw0",
        "+ d7 d6 d5 d4 d3 d2 d1 d0 valid decision decision_valid",
        "+ cc11 cc10 cc9 cc8 cc7 cc6 cc5 cc4 cc3 cc2 cc1 cc0 cal_valid avdd 0 dvdd 0 hokan_adc",
        "",
        f".save {saved}",
        f".tran 0.2n {stop * 1e9:.3f}n",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        f"wrdata calibration_dc.txt {saved}",
        ".endc",
        ".end",
        "",
    ])


def word_at(columns, names, t, vdd):
    threshold = vdd / 2
    value = 0
    for name in names:
        level = value_at(columns["time"], columns[name], t)
        if abs(level - threshold) < 0.25 * vdd:
            raise RecordError(f"{name} at {level:.3f} V is no logic level at {t:g} s")
        value = value << 1 | (level > threshold)
    return value


def conversions(path, vdd, count):
    """(input in LSB, code, cal_code) of each conversion whose source held still while it tracked."""
    columns = read_columns(path, DATA + ["v(valid)"] + CAL_CODE + ["v(cal_valid)", "v(vinp_s)", "v(vinn_s)"])
    times = columns["time"]
    source = [(p - n) / LSB for p, n in zip(columns["v(vinp_s)"], columns["v(vinn_s)"])]
    calibrated = rising_edges(times, columns["v(cal_valid)"], vdd / 2)
    results = []
    for edge in rising_edges(times, columns["v(valid)"], vdd / 2):
        sample = edge - SAMPLE_TO_VALID
        start = sample - TRACK + GUARD
        if not DC_START <= start < DC_START + count * FRAME or edge + CAL_DELAY + SETTLED > times[-1]:
            continue
        held = value_at(times, source, sample - GUARD)
        if abs(value_at(times, source, start) - held) > 0.01:
            continue
        following = [later for later in calibrated if 0 < later - edge < CAL_DELAY + SETTLED]
        if len(following) != 1:
            raise RecordError(f"no single cal_valid after the result at {edge:g} s")
        code = word_at(columns, DATA, edge + SETTLED, vdd)
        results.append((held, code, word_at(columns, CAL_CODE, following[0] + SETTLED, vdd)))
    return results


# BENCH
def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("procedure", choices=sorted(PROCEDURES), nargs="?", default="whole")
    fit_codes, dc_codes = PROCEDURES[parser.parse_args().procedure]
    codes = servo_codes(fit_codes, dc_codes)
    header = signoff_file("SIGNOFF_HEADER")
    netlist = signoff_file("SIGNOFF_NETLIST")
    folder = Path(os.environ.get("SIGNOFF_DIR") or "")
    vdd = float(os.environ.get("SIGNOFF_VDD") or "nan")
    if not folder.is_dir() or not vdd > 0:
        raise ExtractionError("SIGNOFF_DIR and SIGNOFF_VDD must be set; run under signoff")

    transitions = servo(folder, header, netlist, codes)
    registers = calibration.solve(transitions, codes=fit_codes)
    words = calibration.register_words(registers)
    (folder / "calibration.txt").write_text("".join(f"{address} {word}\n" for address, word in enumerate(words)))
    for code in codes:
        print(f"t{code}_lsb = {transitions[code]:.4f}")
    for address, value in enumerate(registers):
        print(f"register{address} = {value}")

    run_deck("dc", prepare(dc_deck(words, dc_codes), header, netlist, folder), folder)
    results = conversions(folder / "dc" / "calibration_dc.txt", vdd, len(dc_codes))
    if len(results) != len(dc_codes):
        raise RecordError(f"{len(results)} DC conversions with a steady input, {len(dc_codes)} expected")

    # An input is compared only if it fell in the code whose two transitions were servoed.
    estimates = calibration.calibrated_codes(registers)
    errors, raw_errors, skipped, mismatches = [], [], 0, 0
    for index, ((held, code, cal_code), nominal) in enumerate(zip(results, dc_codes)):
        print(f"input{index}_lsb = {held:.4f}")
        print(f"code{index} = {code}")
        print(f"cal{index}_lsb = {cal_code / calibration.RESOLUTION:.4f}")
        mismatches += cal_code != estimates[code]
        if not 0 < nominal < 255:
            continue
        if code != nominal:
            skipped += 1
            continue
        centre = (transitions[code] + transitions[code + 1]) / 2 + 128
        print(f"centre{index}_lsb = {centre:.4f}")
        errors.append(cal_code / calibration.RESOLUTION - centre)
        raw_errors.append(code + 0.5 - centre)
    if not errors:
        raise RecordError("no DC input fell in a code whose transitions were servoed")
    print(f"cal_formula_mismatches = {mismatches}")
    print(f"dc_compared = {len(errors)}")
    print(f"dc_not_compared = {skipped}")
    print(f"cal_dc_centre_error_lsb = {abs(largest(errors)):.4f}")
    print(f"raw_dc_centre_error_lsb = {abs(largest(raw_errors)):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (ExtractionError, RecordError, ValueError) as error:
        sys.exit(f"calibrate: {error}")
