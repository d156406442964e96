import os

from ibamix3 import runtimes


def make_run(folder, start, end, log="run"):
    folder.mkdir(parents=True)
    command = folder / f"{log}.log.cmd"
    command.write_text("ngspice -b run.sp\n")
    os.utime(command, (start, start))
    output = folder / f"{log}.log"
    output.write_text("done\n")
    os.utime(output, (end, end))


def test_minutes_grouped_by_bench(tmp_path):
    make_run(tmp_path / "spec" / "mixer" / "typical", 1000, 1180)
    make_run(tmp_path / "spec" / "mixer" / "slow_cold", 1000, 1360)
    make_run(tmp_path / "spec" / "model" / "typical", 2000, 2060, log="command")
    rows = {name: (count, total, longest) for name, count, total, longest in runtimes.table(tmp_path)}
    assert rows["spec/mixer"] == (2, 9.0, 6.0)
    assert rows["spec/model"] == (1, 1.0, 1.0)


def test_run_with_a_post_step_ends_at_its_last_log(tmp_path):
    folder = tmp_path / "spec" / "wakeup" / "typical"
    make_run(folder, 0, 600)
    post = folder / "post.log"
    post.write_text("t_wake_ns = 40\n")
    os.utime(post, (660, 660))
    assert runtimes.table(tmp_path)[0][2] == 11.0


def test_run_without_a_log_fails(tmp_path):
    folder = tmp_path / "spec" / "mixer" / "typical"
    folder.mkdir(parents=True)
    (folder / "run.log.cmd").write_text("ngspice\n")
    assert runtimes.main([str(tmp_path)]) == 1


def test_missing_or_empty_folder_fails(tmp_path):
    assert runtimes.main([str(tmp_path / "absent")]) == 1
    assert runtimes.main([str(tmp_path)]) == 1
