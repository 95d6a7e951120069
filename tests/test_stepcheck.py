import numpy as np
import pytest

from pundel import conversion, stepcheck
from pundel.waves import WaveError

import synthetic

LOG = "Transient iterations = {iterations}\nTotal analysis time (seconds) = {seconds}\n"


def conversions(**options):
    waves, _ = synthetic.run([value * 3.125e-3 for value in (0, 3, -5, 9, -12, 1)], **options)
    return conversion.conversions(waves, synthetic.VDD, 0.6)


def test_compare_known_differences():
    skew = np.zeros(31)
    skew[9] = 5e-12
    count, spacing, signal = stepcheck.compare(conversions(), conversions(skew=skew, sig_shift=3e-12))
    assert count == 6
    assert spacing == pytest.approx(0.05, abs=1e-4)
    assert signal == pytest.approx(0.03, abs=1e-4)


def test_compare_is_symmetric():
    skew = np.zeros(31)
    skew[20] = -8e-12
    forward = stepcheck.compare(conversions(), conversions(skew=skew))
    backward = stepcheck.compare(conversions(skew=skew), conversions())
    assert forward[1] == pytest.approx(0.08, abs=2e-3)
    assert backward[1] == pytest.approx(forward[1], abs=2e-3)


def test_compare_fails_when_sig_is_lost_in_one_run():
    first, second = conversions(), conversions()
    second[3].sig = np.nan
    with pytest.raises(WaveError):
        stepcheck.compare(first, second)


def write_run(folder, iterations, seconds, **options):
    folder.mkdir()
    waves, _ = synthetic.run([value * 3.125e-3 for value in (0, 3, -5, 9, -12, 1)], **options)
    synthetic.write(folder / "waves.txt", waves)
    (folder / "run.log").write_text("ngspice output\n" + LOG.format(iterations=iterations, seconds=seconds))


def test_stepcheck_prints_differences_and_effort(tmp_path, capsys):
    write_run(tmp_path / "fine", 40000, 1800.5)
    write_run(tmp_path / "coarse", 9000, 400.25, sig_shift=2e-12)
    assert stepcheck.main(["func", str(tmp_path / "fine"), str(tmp_path / "coarse")]) == 0
    found = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(found["sig_tap16_lsb"]) == pytest.approx(0.02, abs=1e-4)
    assert float(found["tap_spacing_lsb"]) == pytest.approx(0.0, abs=1e-4)
    assert found["reference_iterations"] == "40000" and found["run_iterations"] == "9000"
    assert float(found["reference_cpu_s"]) == pytest.approx(1800.5)
    assert float(found["run_cpu_s"]) == pytest.approx(400.25, abs=0.1)


def test_stepcheck_fails_without_rusage(tmp_path, capsys):
    write_run(tmp_path / "fine", 40000, 1800.5)
    write_run(tmp_path / "coarse", 9000, 400.25)
    (tmp_path / "coarse" / "run.log").write_text("ngspice output\n")
    assert stepcheck.main(["func", str(tmp_path / "fine"), str(tmp_path / "coarse")]) == 1
    assert "no rusage" in capsys.readouterr().out
