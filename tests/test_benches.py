import importlib.util
import tomllib
from pathlib import Path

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

