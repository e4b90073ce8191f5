"""Drive the loop core by reference cycles"""
from cocotb.triggers import Timer

HALF_PERIOD_PS = 2000
GAIN_FRACTION_BITS = 4
OUTPUTS = ("COARSE", "FINE", "PHE", "EPS", "PERIOD", "SAMPLE_VALID")


def unknown_outputs(dut):
    """Return the names of outputs holding X or Z."""
    return [name for name in OUTPUTS if not getattr(dut, name).value.is_resolvable]


def gain_code(gain):
    """Return the U12.4 NORM_GAIN code for a gain in fine LSB per cycle."""
    code = round(gain * 2 ** GAIN_FRACTION_BITS)
    assert 0 <= code < 1 << 16, f"NORM_GAIN {gain} is outside U12.4"
    return code


def read_outputs(dut):
    bad = unknown_outputs(dut)
    assert not bad, f"unknown value on {', '.join(bad)}"
    return {name: int(str(getattr(dut, name).value), 2) for name in OUTPUTS}


def drive_defaults(dut, preset_en=1, coarse=20, fine=300, period=40 * 256, n=10, gain=500.0, acq=0, dither=0):
    dut.CKR.value = 0
    dut.RST_N.value = 0
    dut.PHV.value = 0
    dut.TDC_Q.value = 0
    dut.N.value = n
    dut.NORM_GAIN.value = gain_code(gain)
    dut.ACQ.value = acq
    dut.PRESET_EN.value = preset_en
    dut.PRESET_COARSE.value = coarse
    dut.PRESET_FINE.value = fine
    dut.PRESET_PERIOD.value = period
    dut.HOLD.value = 0
    dut.TRACK_EN.value = 0
    dut.STEP_LOAD.value = 0
    dut.STEP_VALID.value = 0
    dut.STEP_BELOW.value = 0
    dut.STEP_ABOVE.value = 0
    dut.DITHER.value = dither


async def cycle(dut, word=None, phv=None):
    """Set the sample inputs with CKR low, then give one rising edge.

    Returns the outputs half a period after the edge.
    """
    dut.CKR.value = 0
    if word is not None:
        dut.TDC_Q.value = word
    if phv is not None:
        dut.PHV.value = phv
    await Timer(HALF_PERIOD_PS, unit="ps")
    dut.CKR.value = 1
    await Timer(HALF_PERIOD_PS, unit="ps")
    return read_outputs(dut)


async def reset(dut, cycles=4, word=None, phv=None):
    """Hold RST_N low for some cycles, then release it with CKR low."""
    dut.RST_N.value = 0
    for _ in range(cycles):
        await cycle(dut, word, phv)
    dut.CKR.value = 0
    await Timer(HALF_PERIOD_PS // 2, unit="ps")
    dut.RST_N.value = 1
    await Timer(HALF_PERIOD_PS // 2, unit="ps")


async def start(dut, word=0, phv=0):
    """Release reset and give the two edges of the reset synchroniser.

    The next edge loads the presets and captures the first sample, and the
    outputs for a sample appear on the edge after the one that captured it.
    """
    await reset(dut, word=word, phv=phv)
    for _ in range(2):
        outputs = await cycle(dut, word, phv)
        assert outputs["SAMPLE_VALID"] == 0


async def run_samples(dut, inputs):
    """Clock a list of (word, phv) samples and return the outputs for each."""
    results = []
    await cycle(dut, *inputs[0])
    for word, phv in inputs[1:] + inputs[-1:]:
        results.append(await cycle(dut, word, phv))
    return results
