import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
COIL = ROOT / "benches" / "include" / "coil.sp"


def idle_amplitude(tmp_path, vac_oc):
    """Amplitude across the receiver tank, macro idle, after the ring-up has settled."""
    deck = tmp_path / f"idle_{vac_oc}.sp"
    deck.write_text(f"""idle open-circuit amplitude
.param vac_oc={vac_oc}
.include {COIL}
Cmacro ac vdc2 {{c_ac}}
Vdc2 vdc2 0 1.2
.tran 2n 16u 12u
.control
set num_threads=1
run
let tank_v = v(ac)-v(vdc2)
meas tran top max tank_v from=14u to=16u
meas tran bottom min tank_v from=14u to=16u
let amplitude = (top-bottom)/2
print amplitude
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    match = re.search(r"^amplitude = (\S+)", result.stdout, re.M)
    assert match, result.stdout
    return float(match.group(1))


@pytest.mark.parametrize("vac_oc", [3.0, 3.6, 4.5])
def test_idle_amplitude_is_vac_oc(tmp_path, vac_oc):
    assert idle_amplitude(tmp_path, vac_oc) == pytest.approx(vac_oc, rel=0.02)
