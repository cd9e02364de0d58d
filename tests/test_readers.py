# ----------------------------------------------------------------------------
# tests/test_readers.py : every tool fails on empty or garbled input
# ----------------------------------------------------------------------------
import pytest

from chivra import benches, measure, spice

GOOD_LOG = "Circuit: test\nNo. of Data Rows : 10\n"
FILES = {"sparam": "sparam.dat", "noise": "noise.dat", "loop": "loop_v.dat", "p1db": "p1db.dat",
         "power": "power.dat", "pd": "pd.dat", "wake": "wake.dat", "burst": "burst.dat",
         "burst_50m": "burst_50m.dat", "core": "band.dat", "core_noise": "noise.dat",
         "startup": "startup.dat"}


@pytest.mark.parametrize("content", ["", "\n\n", "1.0 2.0\n3.0 abc\n", "1 2 3\n4 5\n", "1 nan\n2 3\n"])
def test_reader_refuses(tmp_path, content):
    path = tmp_path / "wave.dat"
    path.write_text(content)
    with pytest.raises(spice.SimulationError):
        measure.load(path)


def test_reader_refuses_missing_file(tmp_path):
    with pytest.raises(spice.SimulationError):
        measure.load(tmp_path / "absent.dat")


@pytest.mark.parametrize("bench", sorted(FILES))
@pytest.mark.parametrize("content", ["", "0.0 1.0 2.0\n1.0 x 2.0\n"])
def test_every_bench_fails_without_figures(tmp_path, capsys, bench, content):
    (tmp_path / "run.log").write_text(GOOD_LOG + "rf_ohm = 365\nvsupply = 1.8\ni_pd_op_ua = 0.1\n"
                                      "i_total_ma = 13\nm1_cgg_ff = 300\n")
    (tmp_path / FILES[bench]).write_text(content)
    assert benches.main([bench, str(tmp_path)]) == 1
    assert " = " not in capsys.readouterr().out


@pytest.mark.parametrize("log", ["", "Note: Transient op started\n", "Error: no such vector v(out)\n",
                                 "Error: measure  t_rise  :  failed!\n", "doAnalyses: TRAN:  Timestep too small\n"])
def test_log_faults_void_the_run(tmp_path, log):
    path = tmp_path / "run.log"
    path.write_text(log)
    with pytest.raises(measure.MeasureError):
        measure.check_log(path)


def test_benign_stepping_notes_pass(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("Warning: Dynamic gmin stepping failed\nNote: Starting source stepping\n"
                    "Note: Simulation executed from .control section\n")
    measure.check_log(path)


def test_echoed_value_must_be_single_and_numeric():
    with pytest.raises(measure.MeasureError):
        benches.echoed("rf_ohm = 1\nrf_ohm = 2\n", "rf_ohm")
    with pytest.raises(measure.MeasureError):
        benches.echoed("rf_ohm = abc\n", "rf_ohm")
    assert benches.echoed("rf_ohm = 365.5\n", "rf_ohm") == 365.5
