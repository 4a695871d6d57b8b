"""With no kit, both README commands stop at once with a message containing `nokit`."""
import pytest

from conftest import make


@pytest.mark.parametrize("targets", [(), ("all",), ("test",)], ids=["make", "all", "test"])
def test_nokit(tmp_path, targets):
    empty = tmp_path / "pdk"
    empty.mkdir()
    p = make(*targets, env={"PDK_ROOT": str(empty)}, check=False)
    assert p.returncode != 0
    assert "nokit" in p.stdout, p.stdout


def test_unknown_kit(tmp_path):
    # A folder that looks like a kit but lacks the set-ups is no kit either.
    fake = tmp_path / "pdk" / "sky130A" / "libs.tech" / "magic"
    fake.mkdir(parents=True)
    p = make("all", env={"PDK_ROOT": str(tmp_path / "pdk")}, check=False)
    assert p.returncode != 0 and "nokit" in p.stdout, p.stdout
