import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "post"))

import rc_config
from rc_config import ConfigError, rc_config as made

CONFIG = '''include = "signoff/rectifier.limits.toml"

[[cell]]
name = "rectifier"
extracted = "build/rc/rectifier.spice"

[[bench]]
name = "power"
cell = ["rectifier"]
minutes = 15

[[bench]]
name = "oppoint"
minutes = 90
'''


def test_only_the_netlist_and_the_time_out_differ():
    text = made(CONFIG, 300)
    body = [line for line in text.splitlines() if not line.startswith("#")]
    before = CONFIG.splitlines()
    changed = [(a, b) for a, b in zip(before, body) if a != b]
    assert changed == [('extracted = "build/rc/rectifier.spice"', 'parasitics = "rc"'), ("minutes = 15", "minutes = 300")]
    assert len(body) == len(before)


def test_the_signed_off_configuration_is_read():
    text = made((ROOT / "signoff" / "rectifier.toml").read_text(), 300)
    assert 'parasitics = "rc"' in text and "build/rc/rectifier.spice" not in text


@pytest.mark.parametrize("broken,match", [
    (CONFIG.replace('extracted = "build/rc/rectifier.spice"\n', ""), "0 extracted"),
    (CONFIG.replace('name = "rectifier"', 'name = "other"'), "0 \\[\\[cell\\]\\]"),
    (CONFIG.replace('extracted = "build/rc/rectifier.spice"', 'extracted = "a"\nparasitics = "c"'), "already"),
    (CONFIG.replace("minutes = 15\n", ""), "0 minutes"),
    (CONFIG.replace('name = "power"', 'name = "pow"'), "0 \\[\\[bench\\]\\]"),
])
def test_a_configuration_it_cannot_change_fails(broken, match):
    with pytest.raises(ConfigError, match=match):
        made(broken, 300)


def test_missing_file_fails(tmp_path):
    assert rc_config.main([str(tmp_path / "none.toml"), "-o", str(tmp_path / "out.toml")]) == 1
    assert not (tmp_path / "out.toml").exists()
