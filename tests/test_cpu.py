import pytest

from luzsum import core, cpu

STAT = ("4242 (ngspice) S 4241 4200 7166 0 -1 4194304 1839 0 0 0 {user} {system} 0 0 20 0 1 0 93484 "
        "22446080 3829 18446744073709551615 0 0 0 0 0 0 65536 6 1073741896 1 0 0 17 1 0 0 0 0 0")


def stat(user, system, name="ngspice"):
    return STAT.format(user=user, system=system).replace("(ngspice)", f"({name})")


# NGSPICE STAT LINE

def test_user_and_system_ticks_add_up():
    assert cpu.stat_seconds(stat(9000, 500), clock_ticks=100) == pytest.approx(95.0)


@pytest.mark.parametrize("user, system", [(9000, 100), (100, 9000)])
def test_both_fields_count_in_either_order(user, system):
    assert cpu.stat_seconds(stat(user, system), clock_ticks=100) == pytest.approx(91.0)


@pytest.mark.parametrize("text", ["", stat(100, 0, name="sh"), "4242 (ngspice) S 1 2 3",
                                  stat(100, 0).replace(" 100 0 0 0 20", " x 0 0 0 20"), "4242 ngspice S"])
def test_garbled_stat_line_fails(text):
    with pytest.raises(cpu.CpuError):
        cpu.stat_seconds(text, clock_ticks=100)


def test_missing_stat_file_fails(tmp_path):
    with pytest.raises(cpu.CpuError):
        cpu.read_stat(tmp_path / core.STAT_FILE)


# TIMES BUILTIN

def test_children_line_is_the_one_counted():
    text = "0m0.010000s 0m0.020000s\n104m51.000000s 2m37.500000s\n"
    assert cpu.children_seconds(text) == pytest.approx(6291 + 157.5)


@pytest.mark.parametrize("text", ["", "0m0.01s 0m0.02s\n", "0m0.01s 0m0.02s\n104m51s\n",
                                  "0m0.01s 0m0.02s\n104:51 2m37s\n", "0m0.01s 0m0.02s\n1m2s 3m4s\n5m6s 7m8s\n"])
def test_garbled_times_fail(text):
    with pytest.raises(cpu.CpuError):
        cpu.children_seconds(text)


# CORE FIGURE

def test_figure_is_read_from_the_core_log():
    assert cpu.figure("mac_error_pct = 0.235\nngspice_cpu_s = 95.25\n", "ngspice_cpu_s") == pytest.approx(95.25)


@pytest.mark.parametrize("text", ["mac_error_pct = 0.235\n", "ngspice_cpu_s = 9o\n", "ngspice_cpu_s = 0\n",
                                  "ngspice_cpu_s = nan\n", "ngspice_cpu_s = 95\nngspice_cpu_s = 96\n"])
def test_missing_or_garbled_figure_fails(text):
    with pytest.raises(cpu.CpuError):
        cpu.figure(text, "ngspice_cpu_s")


# SCALING

def test_usual_speed_leaves_the_cpu_as_it_is():
    assert cpu.scaled_minutes(108 * 60, 96.0) == pytest.approx(108.0)


def test_slow_day_is_scaled_down_and_not_up():
    assert cpu.scaled_minutes(176.5 * 60, 1.7 * 96.0) == pytest.approx(103.8, abs=0.1)
    assert cpu.scaled_minutes(100 * 60, 48.0) == pytest.approx(200.0)


def test_main_prints_both_inputs_and_the_scaled_cpu(tmp_path, capsys):
    times = tmp_path / "times.txt"
    times.write_text("0m0.000000s 0m0.000000s\n100m0.000000s 0m0.000000s\n")
    log = tmp_path / "post.log"
    log.write_text("mac_error_pct = 0.235\nngspice_cpu_s = 120.00\n")
    assert cpu.main(["--times", str(times), "--core", str(log)]) == 0
    printed = capsys.readouterr().out
    assert "6000 s" in printed and "120.0 s" in printed
    assert "make test scaled CPU: 80.0 CPU-min" in printed


@pytest.mark.parametrize("missing", ["times", "core"])
def test_main_fails_without_an_input(tmp_path, missing):
    times = tmp_path / "times.txt"
    log = tmp_path / "post.log"
    if missing != "times":
        times.write_text("0m0s 0m0s\n1m0s 0m0s\n")
    if missing != "core":
        log.write_text("ngspice_cpu_s = 95\n")
    assert cpu.main(["--times", str(times), "--core", str(log)]) == 1


# BENCH POSTS

def test_bench_post_prints_the_ngspice_cpu(tmp_path, capsys):
    (tmp_path / cpu.STAT_FILE).write_text(stat(2000, 150))
    assert cpu.main(["--bench", str(tmp_path)]) == 0
    seconds = float(capsys.readouterr().out.split("=")[1])
    assert seconds == pytest.approx(2150 / cpu.os.sysconf("SC_CLK_TCK"))


def test_bench_post_without_a_stat_line_fails(tmp_path):
    assert cpu.main(["--bench", str(tmp_path)]) == 1
