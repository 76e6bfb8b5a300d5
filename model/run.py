import argparse
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from measure import calibration
from measure.linearity import end_point_linearity, largest, ramp_transitions, read_ramp, read_servo
from measure.records import RecordError
from measure.servo import read_transitions
from measure.spectrum import sine_figures

from .extract import (LSB, ROOT, ExtractionError, extract, full_scale_pct, prepare, run_deck, signoff_file,
                      write_parameters)

SOURCES = ["rtl/sar_control.sv", "model/hokan_analog_model.sv", "model/hokan_model.sv", "model/model_bench.sv"]
SINE_BIN = 2039
AGREEMENT_CODES = [64, 128, 192]
SERVO_WINDOW = 16  # LSB either side of the ideal transition that model_bench.sv searches


def run_model(folder, parameters, arguments, log="model.log"):
    """Run the model with the given parameters and runs, compiled from source on its first run in folder."""
    write_parameters(parameters, folder / "parameters.txt")
    image = folder / "model.vvp"
    if not image.is_file():
        subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(ROOT / source) for source in SOURCES],
                       check=True)
    seed = os.environ.get("SIGNOFF_SEED") or "1"
    with open(folder / log, "w") as output:
        result = subprocess.run(["vvp", "-n", str(image), f"+out={folder}", f"+parameters={folder / 'parameters.txt'}",
                                 f"+seed={seed}", f"+servo_window_lsb={SERVO_WINDOW}"] + arguments,
                                stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise RecordError(f"the model stopped with {result.returncode} (see {folder / log})")


def print_parameters(parameters):
    print(f"offset_mv = {parameters['threshold'] * 1000:.4f}")
    print(f"noise_mv = {parameters['noise'] * 1000:.4f}")
    print(f"ktc_mv = {parameters['ktc'] * 1000:.4f}")
    print(f"settling_lsb = {parameters['settling_lsb']:.4f}")
    print(f"kick_mv = {parameters['kick'] * 1000:.5f}")
    print(f"full_scale_pct = {full_scale_pct(parameters):.4f}")
    print(f"aperture_ps = {parameters['aperture'][0] * 1000:.2f}")
    print(f"plate_pf = {parameters['plate_pf']:.4f}")


def window_edges(servo):
    """Codes whose servo estimate sits on the edge of its window, so that the transition lies outside."""
    return sum(1 for code, level in servo.items() if abs(level / LSB - (code - 128)) > SERVO_WINDOW - 1 / 64)


def print_sine(folder):
    codes = [int(line) for line in (folder / "sine_codes.txt").read_text().split()]
    figures = sine_figures(codes, SINE_BIN)
    for name in ("enob", "sndr_db", "sfdr_dbc"):
        print(f"{name} = {figures[name]:.4f}")


def read_cal_codes(path):
    """{code: cal_code} that the ramp read for each code."""
    if not path.is_file():
        raise RecordError(f"{path}: no such record")
    codes = {}
    for number, line in enumerate(path.read_text().split("\n"), start=1):
        if not line.strip():
            continue
        words = line.split()
        try:
            code, value = (int(word) for word in words)
        except ValueError:
            raise RecordError(f"{path}:{number}: expected a code and its cal_code") from None
        if not 0 <= code < calibration.CODES or not 0 <= value < calibration.CODES * calibration.RESOLUTION:
            raise RecordError(f"{path}:{number}: code or cal_code out of range")
        codes[code] = value
    return codes


def calibration_figures(transitions, registers, read):
    """Centre errors with and without calibration and the calibrated INL, from the control's cal_code.

    Codes 0 and 255 are left out, because their bins are open and have no centre."""
    missing = [code for code in range(1, calibration.CODES - 1) if code not in read]
    if missing:
        raise RecordError(f"the calibrated ramp never read codes {missing}")
    formula = calibration.calibrated_codes(registers)
    estimates = [read.get(code, formula[code]) for code in range(calibration.CODES)]
    raw = calibration.calibrated_codes([0] * calibration.REGISTERS)
    return {
        "cal_centre_error_lsb": abs(largest(calibration.centre_errors(estimates, transitions).values())),
        "raw_centre_error_lsb": abs(largest(calibration.centre_errors(raw, transitions).values())),
        "cal_inl_lsb": abs(largest(calibration.reported_inl(estimates, transitions).values())),
        "cal_formula_mismatches": sum(1 for code in read if read[code] != formula[code]),
    }


# MODEL BENCH
# The servo comes first, because the calibration is solved from it and written before the ramp.
# The registers change only cal_code, so the same ramp gives the raw linearity.
def model(folder):
    parameters = extract(folder)
    print_parameters(parameters)
    run_model(folder, parameters, ["+sine", "+servo=all", "+dc"])
    print_sine(folder)

    servo = read_servo(folder / "servo.txt")
    if sorted(servo) != list(range(1, 256)):
        raise RecordError("servo record does not hold every code 1..255")
    edges = window_edges(servo)
    if edges:
        raise RecordError(f"{edges} servo estimates sit on the edge of their window")
    transitions = {code: level / LSB for code, level in servo.items()}
    chosen = {code: transitions[code] for code in calibration.CHOSEN_CODES}
    try:
        registers, saturated = calibration.solve(chosen), 0
    except calibration.RangeError as error:
        # The bank holds what it can, as a part would, and the calibrated figures show the rest.
        print(f"model: {error}; the registers are saturated", file=sys.stderr)
        registers, saturated = calibration.solve(chosen, saturate=True), 1
    words = calibration.register_words(registers)
    (folder / "calibration.txt").write_text("".join(f"{address} {word}\n" for address, word in enumerate(words)))
    run_model(folder, parameters, [f"+calibration={folder / 'calibration.txt'}", "+ramp"], log="calibrated.log")

    ramp = ramp_transitions(*read_ramp(folder / "ramp_codes.txt"))
    dnl, inl = end_point_linearity(ramp)
    print(f"dnl_lsb = {abs(largest(dnl.values())):.4f}")
    print(f"inl_lsb = {abs(largest(inl.values())):.4f}")
    (folder / "linearity.txt").write_text("".join(f"{code} {dnl.get(code, 0.0):.5f} {inl[code]:.5f}\n"
                                                  for code in sorted(inl)))

    gaps = [(servo[code] - ramp[code]) / LSB for code in servo]
    print(f"servo_ramp_lsb = {abs(largest(gaps)):.4f}")
    print(f"servo_at_window_edge = {edges}")

    errors = []
    for line in (folder / "dc_codes.txt").read_text().split("\n"):
        if line.strip():
            ideal, code = (int(word) for word in line.split())
            errors.append(code - ideal)
    if len(errors) != 8:
        raise RecordError(f"{len(errors)} DC conversions, 8 expected")
    print(f"dc_error_lsb = {max(abs(error) for error in errors)}")

    # A code that the ramp never read has no bin, so the calibrated figures are left unmeasured.
    read = read_cal_codes(folder / "cal_codes.txt")
    missing = [code for code in range(1, calibration.CODES - 1) if code not in read]
    print(f"cal_missing_codes = {len(missing)}")
    print(f"cal_saturated = {saturated}")
    if missing:
        print(f"model: the calibrated ramp never read codes {missing}; no calibrated figures", file=sys.stderr)
        return
    figures = calibration_figures(transitions, registers, read)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


# BOOTSTRAPPED MODEL BENCH
def model_boot(folder):
    parameters = extract(folder, boot=True)
    print_parameters(parameters)
    run_model(folder, parameters, ["+boot", "+sine"])
    print_sine(folder)


# AGREEMENT BENCH
# The tester-mode servo on the converter on transistors runs beside the block simulations and the
# model, all at this corner.
def agreement(folder):
    deck = prepare((ROOT / "benches" / "agreement_servo.sp").read_text(), signoff_file("SIGNOFF_HEADER"),
                   signoff_file("SIGNOFF_NETLIST"), folder)
    with ThreadPoolExecutor(max_workers=1) as pool:
        transistors = pool.submit(run_deck, "agreement_servo", deck, folder)
        parameters = extract(folder)
        print_parameters(parameters)
        transistors.result()
    measured = read_transitions(folder / "agreement_servo" / "agreement_servo.txt")

    run_model(folder, parameters, ["+servo=" + ",".join(str(code) for code in AGREEMENT_CODES)])
    model = read_servo(folder / "servo.txt")
    if sorted(model) != AGREEMENT_CODES:
        raise RecordError(f"model servo gave codes {sorted(model)}, not {AGREEMENT_CODES}")

    if window_edges(model):
        raise RecordError("a model transition lies outside the servo window")
    gaps = []
    for code in AGREEMENT_CODES:
        print(f"transistors_{code}_lsb = {measured[code]:.4f}")
        print(f"model_{code}_lsb = {model[code] / LSB:.4f}")
        gaps.append(model[code] / LSB - measured[code])
    print(f"error_lsb = {abs(largest(gaps)):.4f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=["model", "agreement"])
    parser.add_argument("--boot", action="store_true", help="sample with the bootstrapped switch")
    args = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR") or "")
    if not folder.is_dir():
        sys.exit("model: SIGNOFF_DIR is not a folder; run under signoff")
    if args.boot and args.bench != "model":
        sys.exit("model: --boot applies to the model bench only")
    try:
        if args.bench == "agreement":
            agreement(folder)
        elif args.boot:
            model_boot(folder)
        else:
            model(folder)
    except (ExtractionError, RecordError, ValueError, subprocess.CalledProcessError) as error:
        sys.exit(f"model: {error}")


if __name__ == "__main__":
    main()
