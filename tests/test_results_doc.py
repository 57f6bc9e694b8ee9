"""doc/results.md's writer on a small run folder of its own making."""

from reports import results_doc


def make_run(tmp_path, log_text):
    spec = tmp_path / "spec"
    (spec / "offset" / "tt").mkdir(parents=True)
    (spec / "offset" / "tt_sample_1").mkdir()
    (spec / "table.md").write_text("| row | value |\n|---|---|\n| offset | 3.6 |\n")
    (spec / "offset" / "tt" / "post.log").write_text("offset_pa = 1.5\n")
    (spec / "offset" / "tt_sample_1" / "post.log").write_text(log_text)
    return tmp_path


def test_writes_each_figure_with_its_samples(tmp_path):
    out = tmp_path / "results.md"
    assert results_doc.main([str(make_run(tmp_path, "offset_pa = 2.5\n")), str(out)]) == 0
    assert "| offset_pa | 1.5; 2.5 .. 2.5 over 1 samples |" in out.read_text()


def test_a_garbled_or_repeated_figure_fails_and_writes_nothing(tmp_path, capsys):
    for k, text in enumerate(("offset_pa = 2.5x\n", "offset_pa = 2.5\noffset_pa = 2.6\n")):
        out = tmp_path / "results.md"
        run = make_run(tmp_path / f"run{k}", text)
        assert results_doc.main([str(run), str(out)]) == 1
        assert not out.exists()
        assert "offset_pa" in capsys.readouterr().err
