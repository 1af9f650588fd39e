import numpy as np
import pytest

from bottomrail import limiter_spec

# SYNTHETIC WAVEFORMS
# A 2 GHz input sine of 100 mV peak per line, and divider outputs that are square waves of 200 mV per
# side at 1 GHz (dividing), at 2 GHz (following the input) or held (stopped).

STEP = 5e-12
STOP = 7.5e-9
INPUT = 2e9


def time_axis():
    return STEP * np.arange(round(STOP / STEP) + 1)


def square(t, frequency, swing=0.2):
    return 3.0 - swing / 2 + swing / 2 * np.sign(np.sin(2 * np.pi * frequency * t + 0.3))


def write(path, outputs):
    t = time_axis()
    columns = [2.85 + 0.1 * np.sin(2 * np.pi * INPUT * t), 2.85 - 0.1 * np.sin(2 * np.pi * INPUT * t)]
    for output in outputs:
        columns += [output, 6.0 - 0.2 - output]
    rows = []
    for index, time in enumerate(t):
        rows.append(" ".join(f"{time:.6e} {column[index]:.6e}" for column in columns))
    path.write_text("\n".join(rows) + "\n")
    return path


def outputs(kinds):
    t = time_axis()
    shapes = {"divides": square(t, INPUT / 2), "follows": square(t, INPUT), "stopped": np.full(t.size, 3.0),
              "small": square(t, INPUT / 2, swing=0.09)}
    return [shapes[kind] for kind in kinds]


# LEAST CHAIN

@pytest.mark.parametrize("divides, stages", [
    ([False, False, True, True], 2),
    ([False, True, False, True], 3),
    ([True, True, True, True], 0),
    ([False, False, False, False], 4),
    ([True, True, True, False], 4),
])
def test_least_stages_needs_every_longer_chain_to_divide(divides, stages):
    assert limiter_spec.least_stages(divides) == stages


def test_least_stages_fails_with_no_chain():
    with pytest.raises(limiter_spec.LimiterError):
        limiter_spec.least_stages([])


# WAVEFORMS

def test_a_divided_output_counts_and_a_following_one_does_not(tmp_path):
    path = write(tmp_path / "wave.txt", outputs(["follows", "stopped", "divides", "divides"]))
    divides, notes = limiter_spec.measure(path)
    assert divides == [False, False, True, True]
    assert len(notes) == 2


def test_an_output_under_half_the_swing_does_not_count(tmp_path):
    path = write(tmp_path / "wave.txt", outputs(["small", "divides", "divides", "divides"]))
    divides, _ = limiter_spec.measure(path)
    assert divides == [False, True, True, True]


def test_the_command_prints_each_chain_and_the_least(tmp_path, capsys):
    path = write(tmp_path / "wave.txt", outputs(["stopped", "follows", "divides", "divides"]))
    assert limiter_spec.main(["--wave", str(path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["divides_0 = 0", "divides_1 = 0", "divides_2 = 1", "divides_3 = 1", "stages = 2"]


def test_a_missing_wave_fails(tmp_path):
    assert limiter_spec.main(["--wave", str(tmp_path / "none.txt")]) == 1


def test_a_garbled_wave_fails(tmp_path):
    path = write(tmp_path / "wave.txt", outputs(["divides"] * 4))
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 3)
    path.write_text("\n".join(lines) + "\n")
    assert limiter_spec.main(["--wave", str(path)]) == 1


def test_a_wave_with_too_few_columns_fails(tmp_path):
    path = write(tmp_path / "wave.txt", outputs(["divides"] * 3))
    assert limiter_spec.main(["--wave", str(path)]) == 1


def test_no_run_folder_fails():
    assert limiter_spec.main([], environ={}) == 1


def test_an_input_that_does_not_run_fails(tmp_path):
    path = write(tmp_path / "wave.txt", outputs(["divides"] * 4))
    lines = []
    for line in path.read_text().splitlines():
        words = line.split()
        words[1], words[3] = "2.85", "2.85"
        lines.append(" ".join(words))
    path.write_text("\n".join(lines) + "\n")
    assert limiter_spec.main(["--wave", str(path)]) == 1
