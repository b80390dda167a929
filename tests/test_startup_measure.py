import numpy as np
import pytest

import startup_post

VDD = 1.8
EN = 2e-6
RUN = 0.0865  # drop across R_B at the running state


def write_run(folder, drop=RUN):
    (folder / "startup_op.txt").write_text(f" v(xdut.xbias.nrb)\n {drop:.12e}\n")


def write_waves(folder, drop, step=5e-9, stop=10.2e-6):
    time = np.arange(round(stop / step) + 1) * step
    en = np.interp(time, [EN - 1e-9, EN + 1e-9], [0, VDD])
    with open(folder / "startup.txt", "w") as handle:
        handle.write(" time v(en) v(xdut.xbias.nrb)\n")
        np.savetxt(handle, np.column_stack([time, en, drop(time)]), fmt="%.12e")


def settling(tau, final=RUN):
    return lambda time: np.where(time > EN, final * (1 - np.exp(-(time - EN) / tau)), 0.0)


def measure(folder):
    return startup_post.figures(startup_post.read_table(folder / "startup_op.txt", [startup_post.REFERENCE]),
                                startup_post.read_table(folder / "startup.txt",
                                                        ["time", startup_post.ENABLE, startup_post.REFERENCE]))


# KNOWN ANSWERS

@pytest.mark.parametrize("tau", [50e-9, 300e-9])
def test_first_order_settling_takes_tau_times_ln50(tmp_path, tau):
    write_run(tmp_path)
    write_waves(tmp_path, settling(tau))
    results = measure(tmp_path)
    assert results["settle_us"] == pytest.approx(tau * np.log(50) * 1e6, rel=0.02)
    assert results["final_error_pct"] == pytest.approx(0, abs=1e-6)
    assert results["vrb_run_mv"] == pytest.approx(RUN * 1e3)


def test_late_excursion_counts(tmp_path):
    write_run(tmp_path)
    bump = lambda time: settling(50e-9)(time) * np.where((time > EN + 1.5e-6) & (time < EN + 1.6e-6), 1.05, 1.0)
    write_waves(tmp_path, bump)
    assert measure(tmp_path)["settle_us"] == pytest.approx(1.6, abs=0.01)


@pytest.mark.parametrize("final", [0.3 * RUN, 1.5 * RUN])
def test_steady_state_away_from_the_running_state_fails_the_row(tmp_path, final):
    # Steady from 0.3 us at a level of its own, as a loop stuck at low current would be
    write_run(tmp_path)
    write_waves(tmp_path, settling(50e-9, final))
    results = measure(tmp_path)
    assert results["settle_own_us"] < 0.3
    assert results["settle_us"] == pytest.approx(8.0, abs=0.01)
    assert results["final_error_pct"] == pytest.approx(100 * (final / RUN - 1))


# FAILING INPUTS

def test_op_at_the_zero_state_fails(tmp_path):
    write_run(tmp_path, drop=1e-4)
    write_waves(tmp_path, settling(50e-9))
    with pytest.raises(startup_post.MeasureError, match="running state"):
        measure(tmp_path)


def test_run_too_short_fails(tmp_path):
    write_run(tmp_path)
    write_waves(tmp_path, settling(50e-9), stop=9e-6)
    with pytest.raises(startup_post.MeasureError, match="ends"):
        measure(tmp_path)


def test_enable_that_never_rises_fails(tmp_path):
    write_run(tmp_path)
    write_waves(tmp_path, settling(50e-9))
    path = tmp_path / "startup.txt"
    lines = path.read_text().splitlines()
    table = np.loadtxt(lines[1:])
    table[:, 1] = 0
    with open(path, "w") as handle:
        handle.write(lines[0] + "\n")
        np.savetxt(handle, table, fmt="%.12e")
    with pytest.raises(startup_post.MeasureError, match="never rises"):
        measure(tmp_path)


@pytest.mark.parametrize("name", ["startup_op.txt", "startup.txt"])
def test_missing_file_fails(tmp_path, name):
    write_run(tmp_path)
    write_waves(tmp_path, settling(50e-9))
    (tmp_path / name).unlink()
    assert startup_post.main(["startup_post", str(tmp_path)]) == 1


def test_garbled_line_fails(tmp_path):
    write_run(tmp_path)
    write_waves(tmp_path, settling(50e-9))
    path = tmp_path / "startup.txt"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "q", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(startup_post.MeasureError, match="not numeric"):
        measure(tmp_path)


def test_missing_column_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "startup.txt").write_text(" time v(en)\n 0 0\n 1e-9 0\n")
    with pytest.raises(startup_post.MeasureError, match="lacks"):
        measure(tmp_path)


def test_main_prints_the_figures(tmp_path, capsys):
    write_run(tmp_path)
    write_waves(tmp_path, settling(50e-9))
    assert startup_post.main(["startup_post", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    for name in ["vrb_run_mv", "vrb_final_mv", "final_error_pct", "settle_own_us", "settle_us"]:
        assert f"{name} = " in printed
