import pytest

from measure import stress
from measure.records import RecordError, read_columns

NETLIST = """.subckt sample_switch vin top trk trk_b boot avdd avss
XMN top gate vin avss sky130_fd_pr__nfet_03v3_nvt L=0.5 W=50 nf=5
XMG gate trk_b boost boost sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=4 nf=1
XMNA_clamp clamp trk clamp_x avss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1
XCB boost bottom sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1
.ends
"""


def write_record(path, rows):
    """rows: one dict a time step, net to volts on side p; side n stays at 0 V."""
    names = stress.columns_of()
    lines = [" ".join(["time", *names])]
    for step, row in enumerate(rows):
        values = [row.get(name[2:], 0.0) if name.startswith("p_") else 0.0 for name in names]
        lines.append(" ".join(f"{value:.6g}" for value in [step * 1e-9, *values]))
    path.write_text("\n".join(lines) + "\n")
    return path


def margins(path, netlist=NETLIST):
    columns = read_columns(path, stress.columns_of())
    return stress.margins(columns, stress.transistors(netlist))


def test_transistors_skip_the_capacitor_and_keep_terminal_order():
    devices = stress.transistors(NETLIST)
    assert [device[0] for device in devices] == ["XMN", "XMG", "XMNA_clamp"]
    assert devices[0] == ("XMN", "nfet_03v3_nvt", "top", "gate", "vin", "avss")


def test_known_record(tmp_path):
    # gate at 3.0 V against avss, vin 1.2 V: MN sees 3.0 V of its 3.63 V
    record = write_record(tmp_path / "stress.txt", [
        {"gate": 0.0, "vin": 1.2, "top": 1.2, "boost": 1.8, "trk_b": 1.8},
        {"gate": 3.0, "vin": 1.2, "top": 1.2, "boost": 3.0, "trk_b": 0.0},
    ])
    result = margins(record)
    assert result[("p", "XMN")] == pytest.approx(0.63)
    assert result[("p", "XMG")] == pytest.approx(5.5 - 3.0)
    assert result[("n", "XMN")] == pytest.approx(3.63)


def test_difference_is_taken_both_ways_and_in_full(tmp_path):
    # clamp at -1.0 V and trk at +1.0 V: 2.0 V across MNA_clamp, over its 1.98 V rating
    record = write_record(tmp_path / "stress.txt", [{"clamp": -1.0, "trk": 1.0}])
    assert margins(record)[("p", "XMNA_clamp")] == pytest.approx(-0.02)
    record = write_record(tmp_path / "stress.txt", [{"clamp": 1.0, "trk": -1.0}])
    assert margins(record)[("p", "XMNA_clamp")] == pytest.approx(-0.02)


def test_unlabelled_net_is_left_out(tmp_path):
    record = write_record(tmp_path / "stress.txt", [{"clamp": 0.5}])
    assert margins(record)[("p", "XMNA_clamp")] == pytest.approx(1.98 - 0.5)


def test_worst_in_either_order():
    assert stress.worst({("p", "A"): 0.4, ("n", "B"): 0.1}) == (("n", "B"), 0.1)
    assert stress.worst({("n", "B"): 0.1, ("p", "A"): 0.4}) == (("n", "B"), 0.1)
    with pytest.raises(ValueError):
        stress.worst({})


def test_unknown_model_fails():
    with pytest.raises(RecordError):
        stress.transistors("XM1 a b c d sky130_fd_pr__nfet_05v0_nvt L=1 W=1\n")
    with pytest.raises(RecordError):
        stress.transistors("* no devices\n")


def test_missing_record_fails(tmp_path):
    with pytest.raises(RecordError):
        margins(tmp_path / "stress.txt")


def test_garbled_record_fails(tmp_path):
    record = write_record(tmp_path / "stress.txt", [{"gate": 1.0}, {"gate": 2.0}])
    lines = record.read_text().splitlines()
    lines[2] = lines[2].replace("2", "x", 1)
    record.write_text("\n".join(lines) + "\n")
    with pytest.raises(RecordError):
        margins(record)


def test_record_without_a_column_fails(tmp_path):
    record = write_record(tmp_path / "stress.txt", [{"gate": 1.0}])
    lines = record.read_text().splitlines()
    record.write_text("\n".join(line.rsplit(" ", 1)[0] for line in lines) + "\n")
    with pytest.raises(RecordError):
        margins(record)


def test_main_fails_without_record(run_folder, monkeypatch, tmp_path):
    folder = run_folder("residue_known.txt", "other.txt")
    netlist = tmp_path / "switch.spice"
    netlist.write_text(NETLIST)
    monkeypatch.setattr(stress, "NETLIST", netlist)
    with pytest.raises(RecordError):
        stress.main()
