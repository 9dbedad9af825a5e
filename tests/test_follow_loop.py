import time

from follow_loop import Follower, reference_line

LINE = "ref 27 110370000 -12 301 5 0 1 rail=0 no_pair=0 word_error=0 slip=1 miss=0 lost=0 error=-256 word_slip=0 word_miss=0"


def test_reference_line_reads_error_and_flags():
    text = reference_line(LINE)
    assert "ref   27" in text and "110.37 ns" in text
    assert "-0.2500 period" in text
    assert "loop closed" in text and text.endswith("slip")


def test_reference_line_passes_an_unreadable_line_through():
    assert reference_line("ref 27 garbled").endswith("ref 27 garbled")


def test_follower_gives_whole_lines_only(tmp_path):
    path = tmp_path / "reference.log"
    follower = Follower(path, time.time() - 10)
    assert follower.lines() == []
    path.write_text("ref 0\nref 1 part")
    assert follower.lines() == ["ref 0"]
    with open(path, "a") as handle:
        handle.write("ial\n")
    assert follower.lines() == ["ref 1 partial"]


def test_follower_skips_an_earlier_run_and_restarts_on_a_new_file(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("old run\n")
    follower = Follower(path, time.time() + 60)
    assert follower.lines() == []
    follower.since = 0
    assert follower.lines() == ["old run"]
    path.unlink()
    path.write_text("new\n")
    assert follower.lines() == ["new"]


def test_reference_line_shows_a_lost_ref_edge():
    assert "REF edges" not in reference_line(LINE + " edges=28 dropped=0")
    assert reference_line(LINE + " edges=27 dropped=0").endswith("slip REF edges seen 27")
