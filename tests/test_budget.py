import math
import shutil
import sys
from pathlib import Path

import pytest

CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "budget"))

import budget  # noqa: E402
import gmid  # noqa: E402
import offset  # noqa: E402


SHARE = 8e-6
SHARES = {(corner, load): {"replica_ratio": 250.0, "adaptive": SHARE}
          for corner in budget.PASSIVES for load in budget.LOADS}


class FlatTables:
    """Stand-in for the sweeps: fixed gm/ID per device type and a 100 mV per e-fold gate voltage."""

    def __init__(self, gmid_pair=20.0, gmid_pfet=15.0, intrinsic_gain=1e4, gmid_nfet=25.0):
        self.gmid = {"nfet_01v8_lvt": gmid_pair, "pfet_01v8": gmid_pfet, "nfet_01v8": gmid_nfet}
        self.intrinsic_gain = intrinsic_gain

    def at(self, device, corner, length, column, id_per_width):
        if column == "gmid":
            return self.gmid[device]
        if column == "vgs":
            return 0.5 + 0.1 * math.log(id_per_width / 1e-7)
        if column == "cggw":
            return 1e-15
        if column == "gmgds":
            return self.intrinsic_gain
        raise KeyError(column)


# known answers of the offset terms

def test_pair_shift_of_2_mv_gives_3_mv_at_vout():
    assert offset.at_vout(offset.pair_offset(0.452, 0.450)) == pytest.approx(3e-3, rel=1e-9)
    assert offset.at_vout(offset.pair_offset(0.450, 0.452)) == pytest.approx(-3e-3, rel=1e-9)


def test_unequal_pair_in_both_orders_is_equal_and_opposite():
    forward = offset.pair_offset(0.4531, 0.4498)
    backward = offset.pair_offset(0.4498, 0.4531)
    assert forward == pytest.approx(3.3e-3, rel=1e-9)
    assert backward == pytest.approx(-forward, rel=1e-12)


def test_unequal_mirror_in_both_orders_is_equal_and_opposite():
    forward = offset.mirror_current_error(2e-3, 0.01, 0.004, 15.0, 0.6)
    backward = offset.mirror_current_error(-2e-3, -0.01, -0.004, 15.0, 0.6)
    assert forward == pytest.approx(-backward, rel=1e-12)
    assert forward == pytest.approx((0.01 - 0.03) / 1.6 - 0.6 / 1.6 * 0.004, rel=1e-12)


def test_weaker_mirror_output_raises_vout():
    # xmo at higher |VT| sources less, so inp must carry less and settles higher
    error = offset.mirror_current_error(1e-3, 0.0, 0.0, 20.0, 0.0)
    assert error == pytest.approx(-0.02, rel=1e-12)
    assert offset.mirror_offset(error, 25.0) == pytest.approx(0.8e-3, rel=1e-12)


def test_mirror_threshold_term_falls_by_one_plus_gm_r():
    plain = offset.mirror_current_error(1e-3, 0.0, 0.0, 20.0, 0.0)
    degenerated = offset.mirror_current_error(1e-3, 0.0, 0.0, 20.0, 0.9)
    assert plain / degenerated == pytest.approx(1.9, rel=1e-12)

    plain = offset.mirror_error_sigma(0.5e-3, 0.5e-3, 0.0, 0.0, 20.0, 0.0)
    degenerated = offset.mirror_error_sigma(0.5e-3, 0.5e-3, 0.0, 0.0, 20.0, 0.9)
    assert plain == pytest.approx(20.0 * 0.5e-3 * math.sqrt(2), rel=1e-12)
    assert plain / degenerated == pytest.approx(1.9, rel=1e-12)


def test_mirror_resistor_term_weight():
    error = offset.mirror_error_sigma(0.0, 0.0, 0.01, 0.0, 20.0, 0.9)
    assert error == pytest.approx(0.9 / 1.9 * 0.01, rel=1e-12)


def test_return_of_10_us_over_a_100_us_pair():
    error = offset.return_error_sigma(10e-6, 1e-3)
    assert error == pytest.approx(10e-9, rel=1e-12)
    assert offset.return_sigma(error, 100e-6) == pytest.approx(0.1e-3, rel=1e-12)


def test_degenerated_return():
    # gm R of 1 halves the threshold term, and R's 1 % moves 0.5 uA by half of 1 %
    assert offset.return_error_sigma(10e-6, 1e-3, 0.5e-6, 1.0) == pytest.approx(5e-9, rel=1e-12)
    error = offset.return_error_sigma(10e-6, 1e-3, 0.5e-6, 1.0, 0.01)
    assert error == pytest.approx(math.hypot(5e-9, 2.5e-9), rel=1e-12)
    assert offset.return_sigma(error, 100e-6) == pytest.approx(0.0559e-3, rel=1e-3)


def test_returns_add_in_rss():
    assert offset.returns_sigma(0.3e-3, 0.4e-3) == pytest.approx(0.5e-3, rel=1e-12)


def test_nfet_01v8_threshold_sigma_takes_the_kit_geometry_factor():
    # 3.356 mV um over sqrt(8 um2), times 1.008, 1.0875 and 1.006
    assert offset.nfet_01v8_geometry(2, 4) == pytest.approx(1.1028, rel=1e-4)
    assert offset.sigma_vt_nfet_01v8(2, 4) == pytest.approx(1.3085e-3, rel=1e-4)
    assert offset.nfet_01v8_geometry(1e6, 1e6) == pytest.approx(0.965 * 0.992 * 0.999, rel=1e-6)


def test_divider_gives_0p49_v_times_unit_sigma():
    assert offset.divider_sigma(1e4, 1e4, 1e4, 0.002, 0.002, 0.002) == pytest.approx(0.49 * 0.002, rel=0.001)
    assert offset.divider_shift(1e4, 1e4, 1e4, 0.002, 0.0, 0.0) == pytest.approx(0.8e-3, rel=1e-12)
    assert offset.divider_shift(1e4, 1e4, 1e4, 0.0, 0.002, 0.002) == pytest.approx(-0.8e-3, rel=1e-12)


def test_pair_of_60_um2_meets_its_allocation():
    sigma = offset.pair_sigma(offset.sigma_vt(5.46e-3, 60, 1), offset.sigma_vt(5.46e-3, 30, 2))
    assert sigma == pytest.approx(0.997e-3, rel=0.001)
    assert offset.at_vout(sigma, 3) == pytest.approx(4.49e-3, rel=0.002)


def test_load_regulation():
    assert offset.load_regulation(0.2, 60.0) == pytest.approx(0.3e-3, rel=1e-9)
    assert offset.load_regulation(0.2, 66.0206) == pytest.approx(0.15e-3, rel=1e-4)


# allocation check

def test_old_allocation_is_rejected():
    assert offset.amplifier_sigma(8.0, 4.0, 0.0) == pytest.approx(1.988, abs=0.002)
    old = {"pair": 8.0, "mirror": 4.0, "returns": 0.0, "divider": 3.0, "systematic": 2.0}
    misses = budget.allocation_misses(old)
    assert len(misses) == 1 and "offset sigma" in misses[0]


def test_allocation_with_returns_passes():
    assert offset.amplifier_sigma(4.5, 2.3, 2.0) == pytest.approx(1.208, abs=0.001)
    assert offset.total_error(4.5, 2.3, 2.0, 3.0, 2.0) == pytest.approx(8.2, abs=0.05)
    assert budget.allocation_misses() == []


def test_allocation_of_returns_counts_in_the_offset():
    generous = dict(budget.ALLOCATION_MV, returns=4.5)
    misses = budget.allocation_misses(generous)
    assert len(misses) == 1 and "offset sigma" in misses[0]


# kit passives, against ngspice at tt and 27 C (hh and ll for the capacitor)

def test_res_high_po_matches_the_kit():
    body, head = budget.res_high_po({"w": 2.85, "l": 88}, "typical")
    assert body + head == pytest.approx(10166.5, rel=1e-4)
    # body 2.06 %um over sqrt(250.8), head 6.3 % over sqrt(2.85) at its 1.13 % share of R
    assert offset.sigma_resistor(2.85, 88, body, head) == pytest.approx(1.354e-3, rel=0.005)


def test_cap_mim_matches_the_kit():
    size = {"w": 77.4, "l": 77.4}
    assert budget.cap_mim(size, "typical") == pytest.approx(12.028e-12, rel=1e-4)
    assert budget.cap_mim(size, "slow") == pytest.approx(13.444e-12, rel=1e-4)
    assert budget.cap_mim(size, "fast") == pytest.approx(10.679e-12, rel=1e-4)


def test_bias_scale():
    assert budget.bias_scale("typical") == pytest.approx(1.0, rel=1e-12)
    assert budget.bias_scale("slow") == pytest.approx(0.7025, rel=0.002)
    assert budget.bias_scale("fast") == pytest.approx(1.397, rel=0.002)


# gm/ID tables

def test_table_lookup():
    tables = gmid.Tables(CASES / "gmid")
    assert tables.at("nfet_01v8_lvt", "typical", 1.0, "gmid", 1e-7) == pytest.approx(18.0, rel=1e-12)
    assert tables.at("nfet_01v8_lvt", "typical", 1.0, "gmid", math.sqrt(1e-7 * 1e-6)) == pytest.approx(17.5)
    assert tables.at("nfet_01v8_lvt", "typical", 2.0, "vgs", 1e-6) == pytest.approx(0.5)
    assert tables.at("nfet_01v8_lvt", "typical", math.sqrt(2), "gmid", 1e-7) == pytest.approx(23.0)
    assert tables.at("nfet_01v8_lvt", "typical", 2 ** 0.25, "gmid", 1e-7) == pytest.approx(20.5)


def test_table_lookup_out_of_range_fails():
    tables = gmid.Tables(CASES / "gmid")
    with pytest.raises(gmid.TableError, match="outside the table"):
        tables.at("nfet_01v8_lvt", "typical", 1.0, "gmid", 1e-3)
    with pytest.raises(gmid.TableError, match="outside the swept lengths"):
        tables.at("nfet_01v8_lvt", "typical", 0.3, "gmid", 1e-7)


def test_garbled_table_fails():
    with pytest.raises(gmid.TableError, match=r"nfet_01v8_lvt_l1.dat:4: not a number"):
        gmid.read_table(CASES / "gmid_garbled" / "typical" / "nfet_01v8_lvt_l1.dat")


def test_short_row_and_bad_header_fail(tmp_path):
    lines = (CASES / "gmid" / "typical" / "nfet_01v8_lvt_l1.dat").read_text().splitlines()
    short = tmp_path / "short.dat"
    short.write_text("\n".join(lines[:3] + [" ".join(lines[3].split()[:4])] + lines[4:]) + "\n")
    with pytest.raises(gmid.TableError, match="short.dat:4: expected 5 numbers, found 4"):
        gmid.read_table(short)
    header = tmp_path / "header.dat"
    header.write_text("\n".join([lines[0].replace("gmid", "gm")] + lines[1:]) + "\n")
    with pytest.raises(gmid.TableError, match="header"):
        gmid.read_table(header)
    falling = tmp_path / "falling.dat"
    falling.write_text("\n".join(lines[:2] + [lines[3], lines[2]] + lines[4:]) + "\n")
    with pytest.raises(gmid.TableError, match="must rise"):
        gmid.read_table(falling)


def test_missing_table_fails(tmp_path):
    with pytest.raises(gmid.TableError, match="not found"):
        gmid.Tables(tmp_path).at("pfet_01v8", "slow", 2.0, "gmid", 1e-7)


# netlists

def test_design_is_read():
    design = budget.read_design(CASES / "design")
    assert design.pair["xinn"] == {"w": 16.0, "l": 4.0, "nf": 2.0}
    assert design.resistors["xrd"] == {"w": 1.0, "l": 22.0, "pieces": 1}
    assert design.divider["xbot2"] == {"w": 2.85, "l": 88.0}
    assert design.passes == {"w": 2000.0, "l": 0.15, "nf": 1.0}


def test_missing_pass_netlist_fails(tmp_path):
    shutil.copytree(CASES / "design", tmp_path / "design")
    (tmp_path / "design" / "spice" / "gopal_pass.spice").unlink()
    with pytest.raises(budget.BudgetError, match="not found"):
        budget.read_design(tmp_path / "design")


def test_missing_instance_fails():
    with pytest.raises(budget.BudgetError, match="xmo not found"):
        budget.read_design(CASES / "missing_xmo")


def test_return_devices_are_read():
    design = budget.read_design(CASES / "design")
    assert design.return_sinks["xffs"] == {"w": 2.0, "l": 4.0, "nf": 1.0}
    assert set(design.return_sources) == {"xpb0", "xpb1", "xpb2", "xpb4"}
    assert design.return_resistors["xrb4"] == {"w": 0.69, "l": 125.0, "pieces": 1}


def test_resistor_in_pieces_adds_a_head_a_piece():
    # the kit's model gives two w=2.85 l=32 pieces 1.97% more than one l=64 bar (res low, 27 C),
    # and four w=0.69 l=31.25 pieces 2.71% more than one l=125 bar
    whole = sum(budget.res_high_po({"w": 2.85, "l": 64.0, "pieces": 1}, "typical"))
    halves = sum(budget.res_high_po({"w": 2.85, "l": 64.0, "pieces": 2}, "typical"))
    assert halves / whole == pytest.approx(1.0197, abs=0.001)
    whole = sum(budget.res_high_po({"w": 0.69, "l": 125.0, "pieces": 1}, "typical"))
    quarters = sum(budget.res_high_po({"w": 0.69, "l": 125.0, "pieces": 4}, "typical"))
    assert quarters / whole == pytest.approx(1.0271, abs=0.001)


def test_heads_in_pieces_vary_less_each():
    body, head = budget.res_high_po({"w": 2.85, "l": 64.0, "pieces": 2}, "typical")
    one = offset.sigma_resistor(2.85, 64.0, 0.0, head, 1)
    two = offset.sigma_resistor(2.85, 64.0, 0.0, head, 2)
    assert one / two == pytest.approx(2 ** 0.5, rel=1e-9)


PIECES = """xrd_1 vin srcd_1 vss sky130_fd_pr__res_high_po w=1 l=11
xrd_2 srcd_1 srcd vss sky130_fd_pr__res_high_po w=1 l=11"""


def test_resistor_pieces_are_read(tmp_path):
    root = edited_design(tmp_path, "xrd vin srcd vss sky130_fd_pr__res_high_po w=1 l=22", PIECES)
    assert budget.read_design(root).resistors["xrd"] == {"w": 1.0, "l": 22.0, "pieces": 2}


@pytest.mark.parametrize("old, new, message", [
    ("xrd_2 srcd_1 srcd", "xrd_2 srcd_9 srcd", "xrd_2 does not continue xrd in series"),
    ("srcd vss sky130_fd_pr__res_high_po w=1", "srcd vss sky130_fd_pr__res_high_po w=2", "pieces of xrd differ in width"),
    ("xrd_2 ", "xrd_3 ", "not numbered from 1 without a gap"),
])
def test_broken_resistor_pieces_fail(tmp_path, old, new, message):
    assert old in PIECES
    root = edited_design(tmp_path, "xrd vin srcd vss sky130_fd_pr__res_high_po w=1 l=22", PIECES.replace(old, new))
    with pytest.raises(budget.BudgetError, match=message):
        budget.read_design(root)


def test_capacitor_units_are_read_and_counted(tmp_path):
    shutil.copytree(CASES / "design", tmp_path / "design")
    path = tmp_path / "design" / "spice" / "gopal_comp.spice"
    text = path.read_text()
    line = next(line for line in text.splitlines() if line.startswith("xcc "))
    units = "\n".join(line.replace("xcc ", f"xcc_{index} ", 1) for index in range(1, 5))
    path.write_text(text.replace(line, units))
    cc = budget.read_design(tmp_path / "design").cc
    assert cc["units"] == 4
    single = dict(cc, units=1)
    assert budget.cap_mim(cc, "slow") == pytest.approx(4 * budget.cap_mim(single, "slow"), rel=1e-12)
    path.write_text(text.replace(line, units.replace("xcc_4 mid", "xcc_4 gate", 1)))
    with pytest.raises(budget.BudgetError, match="units of xcc are not equal plates"):
        budget.read_design(tmp_path / "design")


def edited_design(tmp_path, old, new):
    shutil.copytree(CASES / "design", tmp_path / "design")
    path = tmp_path / "design" / "spice" / "gopal_ea.spice"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    return tmp_path / "design"


@pytest.mark.parametrize("line", ["xpb4 drain pbias", "xffs ffs ibias", "xrb2 vin srcb2"])
def test_missing_return_device_fails(tmp_path, line):
    root = edited_design(tmp_path, line, "* " + line)
    with pytest.raises(budget.BudgetError, match=f"{line.split()[0]} not found"):
        budget.read_design(root)


def test_return_off_its_resistor_fails(tmp_path):
    root = edited_design(tmp_path, "xpb2 drain pbias srcb2 srcb2", "xpb2 drain pbias srcb1 srcb1")
    with pytest.raises(budget.BudgetError, match="source of xpb2 is not on xrb2"):
        budget.read_design(root)


def test_return_unlike_xpb0_fails(tmp_path):
    root = edited_design(tmp_path, "xpb1 cascode pbias srcb1 srcb1 sky130_fd_pr__pfet_01v8 w=7.5",
                         "xpb1 cascode pbias srcb1 srcb1 sky130_fd_pr__pfet_01v8 w=15")
    with pytest.raises(budget.BudgetError, match="xpb1 over xrb1 is not a copy of xpb0"):
        budget.read_design(root)


def test_multiplier_fails():
    with pytest.raises(budget.BudgetError, match="xro has m="):
        budget.read_design(CASES / "multiplied")


def test_garbled_netlist_fails(tmp_path):
    (tmp_path / "spice").mkdir()
    for name in ("gopal_div", "gopal_pass", "gopal_comp"):
        shutil.copy(CASES / "design" / "spice" / f"{name}.spice", tmp_path / "spice")
    text = (CASES / "design" / "spice" / "gopal_ea.spice").read_text()
    (tmp_path / "spice" / "gopal_ea.spice").write_text(text.replace("w=37.5 l=4", "w={wmirror} l=4"))
    with pytest.raises(budget.BudgetError, match="not a plain number"):
        budget.read_design(tmp_path)
    (tmp_path / "spice" / "gopal_ea.spice").write_text(text.replace("pfet_01v8 w=37.5", "nfet_01v8 w=37.5"))
    with pytest.raises(budget.BudgetError, match="expected sky130_fd_pr__pfet_01v8"):
        budget.read_design(tmp_path)
    (tmp_path / "spice" / "gopal_ea.spice").write_text(text.replace(".ends", ""))
    with pytest.raises(budget.BudgetError, match="no complete .subckt"):
        budget.read_design(tmp_path)


def test_missing_netlist_stops_the_run(tmp_path, capsys):
    assert budget.main(["--root", str(tmp_path), "--tables", str(CASES / "gmid")]) == 2
    assert "gopal_ea.spice not found" in capsys.readouterr().err
    assert budget.main(["--root", str(CASES / "missing_xmo"), "--tables", str(CASES / "gmid")]) == 2


def test_missing_tables_stop_the_run(tmp_path, capsys):
    adaptive = write_adaptive(tmp_path / "sim", {"replica_ratio": "250", "adaptive_ua": "12"})
    assert budget.main(["--root", str(CASES / "design"), "--tables", str(tmp_path / "gmid"),
                        "--adaptive", str(adaptive)]) == 2
    assert "run make gmid" in capsys.readouterr().err


def test_missing_adaptive_runs_stop_the_run(tmp_path, capsys):
    assert budget.main(["--root", str(CASES / "design"), "--tables", str(CASES / "gmid"),
                        "--adaptive", str(tmp_path)]) == 2
    assert "no replica run in" in capsys.readouterr().err


# whole budget on the case netlists, with flat tables

def test_budget_terms_from_sizes():
    design = budget.read_design(CASES / "design")
    result = budget.evaluate(design, FlatTables(), "typical", 2e-3, SHARE)

    # 5.46 mV um over 8 um per device, times sqrt(2), times 1.5 and 3
    assert result["pair_mv"] == pytest.approx(4.343, rel=0.001)
    assert result["divider_mv"] == pytest.approx(3 * 0.49 * 1.354, rel=0.005)

    # gate swing over the load range is 0.1 V per e-fold of pass current, through 60 dB and the divider
    swing = 0.1 * math.log((2e-3 + result["i_divider"]) / (50e-6 + result["i_divider"]))
    assert result["systematic_mv"] == pytest.approx(1.5 * swing, rel=1e-9)

    # mirror of 150 um2 with 7526 Ohm sources at 27 C (0.49 % each), gm/ID 15 at the mirror and 20 at the pair
    branch = result["tail"] / 2
    gm_r = 15.0 * branch * 7526.0
    assert result["gm_r"] == pytest.approx(gm_r, rel=0.001)
    threshold = 15.0 * math.sqrt(2) * 5.86e-3 / math.sqrt(150) / (1 + gm_r)
    resistor = gm_r / (1 + gm_r) * math.sqrt(2) * 0.4905e-2
    assert result["mirror_mv"] == pytest.approx(1e3 * 4.5 * math.hypot(threshold, resistor) / 20.0, rel=0.002)
    assert result["offset_mv"] == pytest.approx(
        offset.random_sum(result["pair_mv"], result["mirror_mv"], result["returns_mv"]) / 4.5, rel=1e-9)
    assert result["gain_db"] == pytest.approx(20 * math.log10(20.0 / (0.002 + 0.0015 / (1 + gm_r))), rel=0.001)

    assert result["tail"] == pytest.approx(8e-6 + SHARE, rel=1e-12)
    assert result["gm_ea"] == pytest.approx(20.0 * branch, rel=1e-12)
    assert result["x_hz"] == pytest.approx(20.0 * branch * (2 / 3) / (2 * math.pi * 12.028e-12), rel=1e-4)
    gm_pass = 15.0 * (2e-3 + result["i_divider"])
    assert result["p2_hz"] == pytest.approx(gm_pass / (2 * math.pi * 200e-12 * (1 + 2e-12 / 12.028e-12)), rel=1e-4)


def test_current_returns_from_sizes():
    design = budget.read_design(CASES / "design")
    result = budget.evaluate(design, FlatTables(), "typical", 2e-3, SHARE)
    gm_pair = 20.0 * 8e-6

    # xnb and xffs at 1/16 of the 8 uA tail, gm/ID 25, 1.3085 mV each
    assert result["i_return"] == pytest.approx(0.5e-6, rel=1e-12)
    sink = 25.0 * 0.5e-6 * 1.3085e-3 / gm_pair

    # the pbias copies at gm/ID 15 over 59.4 kOhm at 27 C, 1.2354 mV each, resistors 0.226 %
    gm_r = 15.0 * 0.5e-6 * 59397.0
    threshold = 15.0 * 0.5e-6 * 1.2354e-3
    resistor = gm_r * 0.5e-6 * 0.2262e-2
    source = math.hypot(threshold, resistor) / (1 + gm_r) / gm_pair
    assert result["return_gains"]["xpb2"] == pytest.approx(15.0 * 0.5e-6 / (1 + gm_r) / gm_pair, rel=0.001)
    assert result["returns"]["xnb"] == pytest.approx(sink, rel=0.001)
    assert result["returns"]["xpb4"] == pytest.approx(source, rel=0.002)
    assert result["returns_mv"] == pytest.approx(1e3 * 4.5 * math.sqrt(2 * sink ** 2 + 4 * source ** 2), rel=0.002)


def test_current_returns_fall_with_the_pair_gm():
    design = budget.read_design(CASES / "design")
    low = budget.evaluate(design, FlatTables(gmid_pair=20.0), "typical", 2e-3, SHARE)
    high = budget.evaluate(design, FlatTables(gmid_pair=40.0), "typical", 2e-3, SHARE)
    assert low["returns_mv"] / high["returns_mv"] == pytest.approx(2.0, rel=1e-12)


def test_systematic_term_takes_the_lower_gain():
    design = budget.read_design(CASES / "design")
    result = budget.evaluate(design, FlatTables(intrinsic_gain=100.0), "typical", 2e-3, SHARE)
    gm_r = 15.0 * result["tail"] / 2 * 7526.0
    gain = 20.0 / (0.2 + 0.15 / (1 + gm_r))
    assert result["gain_db"] == pytest.approx(20 * math.log10(gain), rel=0.001)
    swing = 0.1 * math.log((2e-3 + result["i_divider"]) / (50e-6 + result["i_divider"]))
    assert result["systematic_mv"] == pytest.approx(1e3 * 1.5 * swing / gain, rel=0.002)


def test_mirror_term_is_divided_by_the_pair_gm_id():
    design = budget.read_design(CASES / "design")
    low = budget.evaluate(design, FlatTables(gmid_pair=20.0), "typical", 50e-6, SHARE)
    high = budget.evaluate(design, FlatTables(gmid_pair=40.0), "typical", 50e-6, SHARE)
    assert low["mirror_mv"] / high["mirror_mv"] == pytest.approx(2.0, rel=1e-12)
    assert low["pair_mv"] == pytest.approx(high["pair_mv"], rel=1e-12)


def test_unequal_pair_sizes_in_both_orders_give_the_same_term():
    forward = budget.read_design(CASES / "unequal")
    backward = budget.read_design(CASES / "unequal")
    backward.pair = {"xinp": forward.pair["xinn"], "xinn": forward.pair["xinp"]}
    one = budget.evaluate(forward, FlatTables(), "slow", 50e-6, SHARE)
    other = budget.evaluate(backward, FlatTables(), "slow", 50e-6, SHARE)
    assert one["pair_mv"] == pytest.approx(other["pair_mv"], rel=1e-12)
    assert one["pair_mv"] == pytest.approx(1e3 * 4.5 * 5.46e-3 * math.sqrt(1 / 128 + 1 / 64), rel=1e-6)


def test_report_flags_a_term_over_its_allocation(capsys, monkeypatch):
    design = budget.read_design(CASES / "design")
    results, misses = budget.report(design, FlatTables(), SHARES)
    assert misses == []
    mirror = max(result["mirror_mv"] for corner in results.values() for result in corner)

    monkeypatch.setitem(budget.ALLOCATION_MV, "mirror", mirror * 1.01)
    assert budget.report(design, FlatTables(), SHARES)[1] == []
    monkeypatch.setitem(budget.ALLOCATION_MV, "mirror", mirror * 0.99)
    _, misses = budget.report(design, FlatTables(), SHARES)
    assert len(misses) == 1 and "mirror current error over its allocation" in misses[0]
    assert "miss: mirror current error" in capsys.readouterr().out


def test_sweep_deck(tmp_path):
    deck = gmid.write_deck("slow", "/kit/sky130.lib.spice", tmp_path).read_text().splitlines()
    assert deck[0].startswith("gopal gm/ID sweeps, slow")
    assert ".lib /kit/sky130.lib.spice ss" in deck and ".temp -40" in deck
    assert "vdn dn 0 0.81" in deck and "vdp dp 0 0.81" in deck and "vs s 0 1.62" in deck
    assert "set num_threads=1" in deck
    devices = [line for line in deck if line.startswith("x")]
    assert len(devices) == sum(len(lengths) for lengths in gmid.LENGTHS.values())
    assert all(all(f" {key}=" in line for key in ("ad", "as", "pd", "ps")) for line in devices)
    assert "xnl_l0p5 dn gn 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58" in deck
    assert "xp_l0p15 dp gp s s sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58" in deck
    assert sum(line.startswith("wrdata slow/") for line in deck) == len(devices)


def test_report_holds_estimates_to_the_specification(monkeypatch):
    design = budget.read_design(CASES / "design")
    results, _ = budget.report(design, FlatTables(), SHARES)
    for key, limit, text in (("offset_mv", "SPEC_OFFSET_MV", "offset sigma over"),
                             ("total_mv", "SPEC_ERROR_MV", "total over")):
        estimate = max(result[key] for corner in results.values() for result in corner)
        monkeypatch.setattr(budget, limit, estimate * 1.01)
        assert not any(miss.startswith(text) for miss in budget.report(design, FlatTables(), SHARES)[1])
        monkeypatch.setattr(budget, limit, estimate * 0.99)
        assert any(miss.startswith(text) for miss in budget.report(design, FlatTables(), SHARES)[1])


def test_output_cascode_raises_the_gain():
    design = budget.read_design(CASES / "cascode")
    assert design.cascode == {"w": 8.0, "l": 2.0, "nf": 1.0}
    result = budget.evaluate(design, FlatTables(intrinsic_gain=100.0), "typical", 2e-3, SHARE)
    gm_r = 15.0 * result["tail"] / 2 * 7526.0
    gain = 20.0 / (0.2 / 101 + 0.15 / (1 + gm_r))
    assert result["gain_db"] == pytest.approx(20 * math.log10(gain), rel=0.001)


def test_output_path_without_cascode_fails(tmp_path):
    (tmp_path / "spice").mkdir()
    for name in ("gopal_div", "gopal_pass", "gopal_comp"):
        shutil.copy(CASES / "design" / "spice" / f"{name}.spice", tmp_path / "spice")
    text = (CASES / "cascode" / "spice" / "gopal_ea.spice").read_text()
    (tmp_path / "spice" / "gopal_ea.spice").write_text(text.replace("xcas gate cascode drain", "xcas gate cascode tail"))
    with pytest.raises(budget.BudgetError, match="no cascode xcas runs from drain to gate"):
        budget.read_design(tmp_path)


def write_adaptive(folder, figures, corners=None, loads=("50u", "2m")):
    for corner in corners or budget.PASSIVES:
        for load in loads:
            run = folder / corner / "spec" / "replica" / f"{corner}_iload_{load}"
            run.mkdir(parents=True)
            (run / "run.sp").write_text(f"* run\n.param vdd=1.8\n.param iload={load}\n.end\n")
            (run / "run.log").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))
    return folder


def test_adaptive_share_is_read(tmp_path):
    folder = write_adaptive(tmp_path, {"error_mv": "0.9", "replica_ratio": "251.5", "adaptive_ua": "12.5"})
    shares = budget.read_adaptive(folder)
    assert set(shares) == {(corner, load) for corner in budget.PASSIVES for load in budget.LOADS}
    assert shares["slow", 2e-3] == {"replica_ratio": 251.5, "adaptive": pytest.approx(12.5e-6, rel=1e-12)}


def test_adaptive_share_takes_the_simulated_value():
    design = budget.read_design(CASES / "design")
    low = budget.evaluate(design, FlatTables(), "typical", 2e-3, 4e-6)
    high = budget.evaluate(design, FlatTables(), "typical", 2e-3, 16e-6)
    assert high["tail"] - low["tail"] == pytest.approx(12e-6, rel=1e-12)


@pytest.mark.parametrize("figures", [
    {"replica_ratio": "250"},
    {"replica_ratio": "250", "adaptive_ua": "twelve"},
    {"replica_ratio": "nan", "adaptive_ua": "12"},
    {"replica_ratio": "250", "adaptive_ua": "0"},
])
def test_garbled_adaptive_run_fails(tmp_path, figures):
    with pytest.raises(budget.BudgetError):
        budget.read_adaptive(write_adaptive(tmp_path, figures))


def test_missing_adaptive_run_fails(tmp_path):
    figures = {"replica_ratio": "250", "adaptive_ua": "12"}
    with pytest.raises(budget.BudgetError, match="no replica run in"):
        budget.read_adaptive(tmp_path)
    with pytest.raises(budget.BudgetError, match="no replica run at typical and 2 mA"):
        budget.read_adaptive(write_adaptive(tmp_path / "one", figures, loads=("50u",)))
    with pytest.raises(budget.BudgetError, match="no replica run in"):
        budget.read_adaptive(write_adaptive(tmp_path / "two", figures, corners=("typical",)))


# the budget against a sign-off run

def write_values(path, lines):
    path.write_text("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))
    return path


MISMATCH_LINES = [
    'output_error,"typical iload=50u, 3sigma of 30 samples",-3.0,mV,schematic',
    'output_error,"typical iload=50u, 3sigma of 30 samples",5.0,mV,schematic',
    'regulation,typical iload=50u,0.9,mV,schematic',
    'offset_sigma,"typical iload=2m, sigma of 30 samples",0.8,mV,schematic',
]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_compare_with_known_spread_in_either_order(tmp_path, order):
    lines = [MISMATCH_LINES[k] for k in order] + MISMATCH_LINES[2:]
    figures = budget.read_signoff_values(write_values(tmp_path / "values.csv", lines))
    results = {"typical": [budget.evaluate(budget.read_design(CASES / "design"), FlatTables(), "typical", load, SHARE)
                           for load in budget.LOADS]}
    rows, offsets = budget.compare(results, figures)
    assert len(rows) == 1
    corner, load, predicted, spread, total, worst = rows[0]
    assert (corner, load, spread, worst) == ("typical", 50e-6, 4.0, 5.0)
    assert predicted == pytest.approx(offset.random_sum(*(results["typical"][0][key + "_mv"]
                                                         for key in ("pair", "mirror", "returns", "divider"))))
    assert offsets == [("typical", 2e-3, results["typical"][1]["offset_mv"], [0.8])]


def test_compare_needs_the_values_file(tmp_path):
    with pytest.raises(budget.BudgetError, match="not found"):
        budget.read_signoff_values(tmp_path / "values.csv")


@pytest.mark.parametrize("line", [
    'output_error,"typical at 50u, 3sigma of 30 samples",-3.0,mV,schematic',
    'output_error,"typical iload=50u, 3sigma of 30 samples",minus three,mV,schematic',
])
def test_garbled_values_fail(tmp_path, line):
    with pytest.raises(budget.BudgetError):
        budget.read_signoff_values(write_values(tmp_path / "values.csv", [line]))


def test_compare_without_mismatch_rows_fails(tmp_path):
    figures = budget.read_signoff_values(write_values(tmp_path / "values.csv", MISMATCH_LINES[2:3]))
    results = {"typical": [budget.evaluate(budget.read_design(CASES / "design"), FlatTables(), "typical", 50e-6, SHARE)]}
    with pytest.raises(budget.BudgetError, match="no output_error row"):
        budget.compare(results, figures)


# offset yield

def test_centred_three_sigma_share():
    assert offset.share_within(3.0, 0.0, 1.0) == pytest.approx(0.9973, abs=1e-4)


def test_share_with_the_mean_one_sigma_off():
    # phi(2) - phi(-4)
    assert offset.share_within(3.0, 1.0, 1.0) == pytest.approx(0.977218, abs=1e-6)
    assert offset.share_within(3.0, -1.0, 1.0) == pytest.approx(0.977218, abs=1e-6)


def test_far_tails_keep_their_digits():
    assert offset.share_outside(18.0, 0.0, 1.0) == pytest.approx(2 * 9.9e-73, rel=0.05)


@pytest.mark.parametrize("arguments", [(18.0, 0.0, 0.0), (18.0, float("nan"), 1.0), (0.0, 0.0, 1.0),
                                       (18.0, "0.3", 1.0)])
def test_share_of_garbled_input_fails(arguments):
    with pytest.raises(ValueError):
        offset.share_outside(*arguments)


def test_offset_yield_from_run_bounds(tmp_path):
    figures = budget.read_signoff_values(write_values(tmp_path / "values.csv", MISMATCH_LINES))
    results = {"typical": [budget.evaluate(budget.read_design(CASES / "design"), FlatTables(), "typical", load, SHARE)
                           for load in budget.LOADS]}
    rows = budget.offset_yield(results, figures, limit=5.0)
    corner, load, mean, sigma, predicted, run_mean, run_sigma, measured = rows[0]
    assert (corner, load, run_mean, run_sigma) == ("typical", 50e-6, 1.0, pytest.approx(4.0 / 3))
    # bounds -3 and 5 about a mean of 1: the limit of 5 mV is exactly the upper 3-sigma bound
    assert measured == pytest.approx(0.5 * math.erfc(3 / math.sqrt(2)) + 0.5 * math.erfc(4.5 / math.sqrt(2)))


def test_offset_yield_needs_mismatch_rows(tmp_path):
    figures = budget.read_signoff_values(write_values(tmp_path / "values.csv", MISMATCH_LINES[2:3]))
    results = {"typical": [budget.evaluate(budget.read_design(CASES / "design"), FlatTables(), "typical", 50e-6, SHARE)]}
    with pytest.raises(budget.BudgetError, match="no output_error row"):
        budget.offset_yield(results, figures)


def test_offset_yield_of_a_single_bound_fails(tmp_path):
    figures = budget.read_signoff_values(write_values(tmp_path / "values.csv", MISMATCH_LINES[:1]))
    results = {"typical": [budget.evaluate(budget.read_design(CASES / "design"), FlatTables(), "typical", 50e-6, SHARE)]}
    with pytest.raises(budget.BudgetError, match="not its lower and upper"):
        budget.offset_yield(results, figures)
