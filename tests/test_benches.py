import importlib.util
import re
import tomllib
from pathlib import Path

from scitap import measure
from scitap import stimulus as st

ROOT = Path(__file__).resolve().parent.parent


def test_logic_io_is_current():
    spec = importlib.util.spec_from_file_location("gen", ROOT / "benches" / "gen_logic_io.py")
    gen = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(gen)
    assert (ROOT / "benches" / "logic_io.inc").read_text() == gen.text()


def test_every_deck_exists():
    conf = tomllib.loads((ROOT / "signoff" / "scitap.toml").read_text())
    for bench in conf["bench"]:
        if "deck" in bench:
            assert (ROOT / bench["deck"]).is_file(), bench["name"]
        for word in bench.get("command", "").split() + bench.get("post", "").split():
            if word.endswith(".sp"):
                assert (ROOT / word).is_file(), word



def _record_end(deck: str) -> float:
    """The stop time of a deck's one transient, in s."""
    text = (ROOT / "benches" / deck).read_text()
    runs = re.findall(r"(?m)^tran\s+\S+\s+(\S+)u\s", text)
    assert len(runs) == 1, f"{deck}: not one transient with its stop in us"
    return float(runs[0]) * 1e-6


def _expect(bench: str, tmp_path: Path) -> measure.Expect:
    stim = st.build(st.load_case(ROOT / "tests" / "cases" / f"{bench}.toml"))
    path = tmp_path / f"{bench}.expect"
    path.write_text(st.expect_text(stim))
    return measure.read_expect(path)


# each record ends after the last instant that its measure reads (a shorter
# one fails the measure, which reads no time outside the record)
def test_flag_record_holds_every_chip_read(tmp_path):
    exp = _expect("flag", tmp_path)
    last = exp.chips[-2][0]
    assert measure.t_edge(last) + measure.FLAG_READ < _record_end("flag.sp")


def test_decide_record_holds_every_judged_chip(tmp_path):
    exp = _expect("decide", tmp_path)
    last = max(c[0] for c in exp.chips if c[4] in ("3u", "6u"))
    assert measure.t_edge(last) + measure.DEC_READ < _record_end("decide.sp")


def test_recovery_record_holds_every_judged_chip(tmp_path):
    exp = _expect("recovery", tmp_path)
    last = max(c[0] for c in exp.chips if c[4].startswith(("step", "deep")))
    assert measure.t_edge(last + 1) <= _record_end("recovery.sp")
