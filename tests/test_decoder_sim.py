# Decoder simulation script tests

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "decoder_sim_case.sv"
TOP = "decoder_sim_case"

_spec = importlib.util.spec_from_file_location("decoder_sim", ROOT / "scripts" / "decoder_sim.py")
decoder_sim = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(decoder_sim)


def run_case(tmp_path, *defines):
    print(f"running the case with {', '.join(defines) or 'no defines'}")
    return decoder_sim.simulate([CASE], TOP, "failures", tmp_path, defines)


def test_one_figure_line_passes_unjudged_and_is_echoed(tmp_path, capsys):
    # Sign-off judges the figure, so failures = 2 still exits 0
    assert run_case(tmp_path, "FIGURE") == 0
    assert "failures = 2" in capsys.readouterr().out


def test_relative_folder_runs(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    assert decoder_sim.simulate([CASE], TOP, "failures", "run", ["FIGURE"]) == 0


def test_missing_figure_line_fails(tmp_path):
    assert run_case(tmp_path) == 1


def test_figure_of_another_name_fails(tmp_path):
    assert run_case(tmp_path, "OTHER_FIGURE") == 1


def test_figure_line_twice_fails(tmp_path):
    assert run_case(tmp_path, "FIGURE", "TWICE") == 1


def test_garbled_figure_line_fails(tmp_path):
    assert run_case(tmp_path, "GARBLED") == 1


def test_failed_compile_fails(tmp_path):
    assert run_case(tmp_path, "FIGURE", "SYNTAX_ERROR") == 1
    assert not (tmp_path / f"{TOP}.vvp").exists()


def test_stale_image_is_not_run_after_failed_compile(tmp_path):
    assert run_case(tmp_path, "FIGURE") == 0
    assert run_case(tmp_path, "FIGURE", "SYNTAX_ERROR") == 1


def test_failed_simulation_fails(tmp_path, capsys):
    # The figure comes before the fatal stop, so only the exit status tells
    assert run_case(tmp_path, "FIGURE", "FATAL") == 1
    assert "failures = 2" in capsys.readouterr().out


def test_missing_source_fails(tmp_path):
    assert decoder_sim.simulate([tmp_path / "absent.sv"], TOP, "failures", tmp_path) == 1


def test_missing_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert decoder_sim.main(["reset", "--netlist", str(tmp_path / "absent.v")]) == 1


def test_unknown_bench_is_refused():
    with pytest.raises(SystemExit) as stop:
        decoder_sim.main(["timing"])
    assert stop.value.code != 0


def test_gate_sources_take_the_kit_models_and_the_netlist():
    sources, top, figure, defines = decoder_sim.bench_sources("reset", "gates.v", "/kit")
    assert sources[0] == Path("/kit/sky130A/libs.ref/sky130_fd_sc_hd/verilog/primitives.v")
    assert Path("gates.v") in sources
    assert decoder_sim.RTL not in sources
    assert (top, figure) == ("foudra_decoder_reset", "unknown_outputs")
    assert "FUNCTIONAL" in defines
