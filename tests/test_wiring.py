import pytest

from phebe import wiring


def base_couplings():
    """Every budgeted net at 1 fF to vss, both sides alike."""
    nets = {net for pair in wiring.pairs() for net in pair} | {"top"}
    return {(net, "vss"): 1.0 for net in nets}


def netlist(couplings, tmp_path, unit="f"):
    lines = ["* test stage", ".subckt phebe_stage vdd vss", "X0 lobp sig_trk vip vss sky130_fd_pr__nfet_01v8 w=1 l=0.15"]
    for index, ((a, b), capacitance) in enumerate(couplings.items()):
        text = f"{capacitance}{unit}" if unit == "f" else f"{capacitance * 1e-15:g}"
        lines.append(f"Cw{index} {a} {b} {text}")
    lines.append(".ends")
    path = tmp_path / "stage.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def figures_of(couplings, tmp_path, unit="f"):
    return wiring.figures(wiring.read_couplings(netlist(couplings, tmp_path, unit)))


def test_known_totals(tmp_path):
    couplings = base_couplings()
    couplings[("hibp", "vss")] = 12.5
    couplings[("hibp", "vdd")] = 7.5
    couplings[("top", "sig_trk")] = 40.0
    result = figures_of(couplings, tmp_path)
    assert result["bottom_plate_ff"][:2] == (pytest.approx(20.0), "hibp")
    assert result["top_ff"][0] == pytest.approx(41.0)
    assert result["top_plate_ff"][0] == pytest.approx(1.0)


def test_suffix_and_plain_farads_agree(tmp_path):
    couplings = base_couplings()
    couplings[("xlo_cip", "vss")] = 30.0
    in_femto = figures_of(couplings, tmp_path, "f")["comparator_input_ff"][0]
    in_farads = figures_of(couplings, tmp_path, "")["comparator_input_ff"][0]
    assert in_femto == pytest.approx(30.0)
    assert in_farads == pytest.approx(30.0)


@pytest.mark.parametrize("side", ["p", "n"])
def test_latch_sides_either_order(tmp_path, side):
    couplings = base_couplings()
    couplings[(f"xhi_xcomparator_latch_{side}", "xhi_xcomparator_tail")] = 0.5
    result = figures_of(couplings, tmp_path)
    assert result["latch_sides_ff"][0] == pytest.approx(0.5)
    assert result["integ_sides_ff"][0] == pytest.approx(0.0)


@pytest.mark.parametrize("larger", ["sig", "thr"])
def test_top_nodes_either_order(tmp_path, larger):
    couplings = base_couplings()
    couplings[(f"xlo_xsampler_{larger}_top_n", "vss")] = 3.0
    assert figures_of(couplings, tmp_path)["top_nodes_ff"][0] == pytest.approx(2.0)


def test_mirror_maps_neighbours_of_the_other_pair(tmp_path):
    couplings = base_couplings()
    couplings[("xlo_xsampler_sig_top_p", "xlo_cin")] = 3.0
    couplings[("xlo_xsampler_sig_top_n", "xlo_cip")] = 3.0
    assert figures_of(couplings, tmp_path)["mirror_coupling_ff"][0] == pytest.approx(0.0)


@pytest.mark.parametrize("side", ["p", "n"])
def test_mirror_sees_a_gate_line_on_one_side(tmp_path, side):
    couplings = base_couplings()
    couplings[(f"xhi_xsampler_sig_top_{side}", "crossed")] = 3.64
    couplings[(f"xhi_xsampler_sig_top_{'n' if side == 'p' else 'p'}", "crossed")] = 1.40
    difference, where, budget = figures_of(couplings, tmp_path)["mirror_coupling_ff"]
    assert difference == pytest.approx(2.24)
    assert where.endswith("to crossed")


def test_missing_net_fails(tmp_path):
    couplings = base_couplings()
    del couplings[("lobn", "vss")]
    with pytest.raises(wiring.WiringError):
        figures_of(couplings, tmp_path)


def test_garbled_value_fails(tmp_path):
    path = netlist(base_couplings(), tmp_path)
    path.write_text(path.read_text().replace("Cw0 ", "Cw0 a b 1.2q\nCwx "))
    with pytest.raises(wiring.WiringError):
        wiring.read_couplings(path)


def test_other_cell_fails(tmp_path):
    with pytest.raises(wiring.WiringError):
        wiring.read_couplings(netlist(base_couplings(), tmp_path), cell="phebe_adc")


def test_main_reports_misses(tmp_path, capsys):
    couplings = base_couplings()
    couplings[("top", "vss")] = 70.0
    assert wiring.main(["wiring", str(netlist(couplings, tmp_path))]) == 0
    out = capsys.readouterr().out
    assert "top_ff = 70.000" in out
    assert "wiring_misses = 1" in out


def test_main_without_netlist_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert wiring.main(["wiring"]) == 2
    assert wiring.main(["wiring", str(tmp_path / "none.spice")]) == 1


def test_own_plate_fringe_is_not_plate_wiring(tmp_path, capsys):
    couplings = base_couplings()
    couplings[("lobp", "xlo_xsampler_sig_top_p")] = 11.0
    couplings[("lobn", "xlo_xsampler_sig_top_n")] = 11.0
    couplings[("lobp", "xlo_xsampler_sig_top_n")] = 4.0
    result = figures_of(couplings, tmp_path)
    assert result["bottom_plate_ff"][:2] == (pytest.approx(5.0), "lobp")
    assert result["top_plate_ff"][0] == pytest.approx(5.0)
    assert wiring.main(["wiring", str(tmp_path / "stage.spice")]) == 0
    assert "plate_fringe_ff = 11.000" in capsys.readouterr().out
