import numpy as np
import pytest

from onelna import MeasurementError, large
from support import figures, write_tran

FREQUENCY = 6.985e9
OMEGA = 2 * np.pi * FREQUENCY
VS_M40 = np.sqrt(8 * 50 * 1e-7)
VS_M19 = np.sqrt(8 * 50 * 1e-3 * 10**-1.9)


def record_time(periods=32, seed=5):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.3e-12, 1e-12, size=int(periods / FREQUENCY / 0.3e-12))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= periods / FREQUENCY]


def write_records(folder, gain_m40=12.0, gain_m19=11.4, q1=(0.8, 0.1), q2=(0.9, 0.4), vs=(VS_M40, VS_M19)):
    """Records whose output tone gives the named transducer gains into 50 ohm.

    Q1 and Q2 Vce are mean + amplitude * cos(w t) (Q2 in antiphase), built from node voltages.
    """
    time = record_time()
    settling = np.exp(-time / 0.1e-9)

    def output(gain_db, source):
        amplitude = 0.5 * source * 10 ** (gain_db / 20)
        wave = amplitude * np.sin(OMEGA * time - 2.1) + 0.1 * amplitude * np.cos(2 * OMEGA * time)
        return wave + 0.05 * settling

    write_tran(folder / "large_m40.raw", time, {
        "v(src)": vs[0] * np.sin(OMEGA * time),
        "v(rfout)": output(gain_m40, vs[0]),
    })
    emitter = 0.01 + 0.004 * np.cos(OMEGA * time)
    collector_q1 = emitter + q1[0] + q1[1] * np.cos(OMEGA * time)
    collector_q2 = collector_q1 + q2[0] - q2[1] * np.cos(OMEGA * time)
    write_tran(folder / "large_m19.raw", time, {
        "v(src)": vs[1] * np.sin(OMEGA * time),
        "v(rfout)": output(gain_m19, vs[1]),
        "v(xdut.xcore.e2)": collector_q1,
        "v(xdut.e1)": emitter,
        "v(xdut.c2)": collector_q2 + 0.5 * settling,
    })


ARGS = ("--m40", "large_m40.raw", "--m19", "large_m19.raw", "--freq", FREQUENCY, "--periods", 10, 30)


def run_measure(folder):
    return large.measure(folder / "large_m40.raw", folder / "large_m19.raw", FREQUENCY, 10, 30)


def test_known_gains_and_vce(tmp_path):
    write_records(tmp_path)
    result = run_measure(tmp_path)
    assert result["gain_db"] == pytest.approx(12.0, abs=1e-3)
    assert result["gain_large_db"] == pytest.approx(11.4, abs=1e-3)
    assert result["gain_delta_db"] == pytest.approx(0.6, abs=2e-3)
    assert result["vce_max_v"] == pytest.approx(1.3, abs=1e-4)
    assert result["vce_min_v"] == pytest.approx(0.5, abs=1e-4)


def test_gain_delta_in_both_orders(tmp_path):
    write_records(tmp_path, gain_m40=11.0, gain_m19=11.8)
    result = run_measure(tmp_path)
    assert result["gain_delta_db"] == pytest.approx(0.8, abs=2e-3)
    assert result["gain_db"] == pytest.approx(11.0, abs=1e-3)


@pytest.mark.parametrize("q1, q2, vce_max, vce_min", [
    ((0.8, 0.1), (0.9, 0.4), 1.3, 0.5),
    ((1.2, 0.3), (0.6, 0.1), 1.5, 0.5),
    ((0.5, 0.05), (1.0, 0.2), 1.2, 0.45),
    ((0.9, 0.2), (0.8, 0.05), 1.1, 0.7),
])
def test_vce_extremes_from_either_device(tmp_path, q1, q2, vce_max, vce_min):
    write_records(tmp_path, q1=q1, q2=q2)
    result = run_measure(tmp_path)
    assert result["vce_max_v"] == pytest.approx(vce_max, abs=1e-4)
    assert result["vce_min_v"] == pytest.approx(vce_min, abs=1e-4)


def test_settling_before_window_is_ignored(tmp_path):
    # The exponential in v(xdut.c2) reaches 0.5 V at t = 0, far above the window's Vce.
    write_records(tmp_path)
    assert run_measure(tmp_path)["vce_max_v"] < 1.31


def test_source_level_is_checked(tmp_path):
    write_records(tmp_path, vs=(VS_M19, VS_M40))
    with pytest.raises(MeasurementError, match="dBm"):
        run_measure(tmp_path)


def test_cli(tmp_path, cli):
    write_records(tmp_path)
    run = cli("large", *ARGS, signoff_dir=tmp_path)
    assert run.returncode == 0, run.stderr
    printed = figures(run.stdout)
    assert list(printed) == ["gain_db", "gain_large_db", "gain_delta_db", "vce_max_v", "vce_min_v"]
    assert printed["gain_db"] == pytest.approx(12.0, abs=1e-3)


def test_cli_fails_past_the_record(tmp_path, cli):
    write_records(tmp_path)
    run = cli("large", *ARGS[:-2], 10, 40, signoff_dir=tmp_path)
    assert run.returncode != 0 and run.stdout == ""
    assert "outside the record" in run.stderr


def test_cli_fails_on_missing_vector(tmp_path, cli):
    write_records(tmp_path)
    path = tmp_path / "large_m19.raw"
    path.write_bytes(path.read_bytes().replace(b"v(xdut.c2)", b"v(xdut.c3)"))
    run = cli("large", *ARGS, signoff_dir=tmp_path)
    assert run.returncode != 0 and run.stdout == ""
    assert "xdut.c2" in run.stderr


def test_cli_fails_on_missing_file(tmp_path, cli):
    write_records(tmp_path)
    (tmp_path / "large_m40.raw").unlink()
    run = cli("large", *ARGS, signoff_dir=tmp_path)
    assert run.returncode != 0 and run.stdout == ""
    assert "large_m40.raw" in run.stderr


def test_bypass_level_without_vce(tmp_path, cli):
    vs_p5 = np.sqrt(8 * 50 * 1e-3 * 10**0.5)
    write_records(tmp_path, gain_m40=-5.0, gain_m19=-5.6, vs=(VS_M40, vs_p5))
    args = ("--m40", "large_m40.raw", "--large", "large_m19.raw", "--large-dbm", 5, "--no-vce",
            "--freq", FREQUENCY, "--periods", 10, 30)
    run = cli("large", *args, signoff_dir=tmp_path)
    assert run.returncode == 0, run.stderr
    printed = figures(run.stdout)
    assert list(printed) == ["gain_db", "gain_large_db", "gain_delta_db"]
    assert printed["gain_large_db"] == pytest.approx(-5.6, abs=1e-3)
    assert printed["gain_delta_db"] == pytest.approx(0.6, abs=1e-3)


def test_bypass_level_must_match_the_record(tmp_path, cli):
    write_records(tmp_path)
    args = ("--m40", "large_m40.raw", "--large", "large_m19.raw", "--large-dbm", 5, "--no-vce",
            "--freq", FREQUENCY, "--periods", 10, 30)
    run = cli("large", *args, signoff_dir=tmp_path)
    assert run.returncode != 0 and run.stdout == ""
    assert "5 dBm" in run.stderr
