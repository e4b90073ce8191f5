"""Band search cases"""
import cocotb

from ring_model import F_REF, Ring, Trials, reset

TDC_STEP = 1 / 40
TRIAL_LIMIT = 8 * 26


async def search(dut, ring, n, jumps=None):
    """Run one search and return (band, fail, edges)."""
    trials = Trials(dut, ring, step=TDC_STEP, jumps=jumps)
    codes = lambda: (int(dut.coarse.value), int(dut.fine.value))
    await reset(dut)
    dut.n.value = n
    await trials.edge(codes)
    dut.start.value = 1
    await trials.edge(codes)
    dut.start.value = 0
    for edges in range(TRIAL_LIMIT):
        await trials.edge(codes)
        if int(dut.done.value):
            return int(dut.coarse.value), int(dut.fail.value), edges + 1
    raise AssertionError(f"band search gave no done in {TRIAL_LIMIT} edges")


@cocotb.test()
async def finds_the_nearest_band(dut):
    """Targets across a band spacing at N = 8 and 12, both overlaps, give the band with the
    nearest mid frequency, and the target lies in its fine range."""
    checked = 0
    for overlap in (0.4, 0.25):
        ring = Ring(overlap=overlap)
        for n, first in ((8, 60), (12, 2), (10, 31)):
            low = ring.frequency(first + 1, 256)
            high = ring.frequency(first, 256)
            for position in (0.1, 0.3, 0.45, 0.6, 0.9):
                target = n * F_REF
                # Move the table so that the target sits at this fraction of the way between two mids
                shift = (low + (high - low) * position) / target
                moved = Ring(f_top=3.15e9 / shift, f_bottom=1.9e9 / shift, overlap=overlap)
                expected = moved.nearest_band(target)
                band, fail, edges = await search(dut, moved, n)
                code = moved.code_at(band, target)
                dut._log.info("overlap %.2f, N %d, target at %.2f of a spacing: band %d (expected %d), "
                              "code at target %.0f, %d edges", overlap, n, position, band, expected,
                              code, edges)
                assert not fail, "CAL_FAIL for a reachable target"
                assert band == expected
                assert 0 <= code <= 511
                checked += 1
    dut._log.info("%d searches gave the nearest band", checked)


@cocotb.test()
async def corrects_count_jumps(dut):
    """A one-cycle count error on samples at the start, inside and at the end of the trials
    leaves the result unchanged."""
    ring = Ring()
    n = 10
    expected = ring.nearest_band(n * F_REF)
    for jumps in ({6: 1}, {9: -1, 40: 1}, {25: 1, 46: -1, 70: 1}, {140: -1}):
        band, fail, _ = await search(dut, ring, n, jumps=jumps)
        dut._log.info("count errors at FREF %s: band %d, expected %d", sorted(jumps), band, expected)
        assert band == expected and not fail


@cocotb.test()
async def corrects_lasting_count_jumps(dut):
    """A count one cycle off for 12 samples, starting anywhere in the first trial's training,
    as when FREF sits between the retimer's decision and the TDC's sampling instant, leaves
    the result unchanged."""
    ring = Ring()
    n = 10
    expected = ring.nearest_band(n * F_REF)
    for sign in (1, -1):
        for start in range(1, 8):
            jumps = {index: sign for index in range(start, start + 12)}
            band, fail, _ = await search(dut, ring, n, jumps=jumps)
            dut._log.info("count %+d from FREF %d to %d: band %d, expected %d", sign, start, start + 11,
                          band, expected)
            assert band == expected and not fail


@cocotb.test()
async def fails_outside_every_band(dut):
    """A target beyond every band's reach on either side raises fail, and a target just
    inside the fine range of an end band does not."""
    n = 10
    target = n * F_REF
    cases = [
        (Ring(f_top=3.15e9 * 1.5, f_bottom=1.9e9 * 1.5), True, "slower than band 63 at FINE 511"),
        (Ring(f_top=3.15e9 * 0.75, f_bottom=1.9e9 * 0.75), True, "faster than band 0 at FINE 0"),
    ]
    for edge_band, rail in ((63, 500), (0, 12)):
        base = Ring()
        shift = target / base.frequency(edge_band, rail)
        cases.append((Ring(f_top=3.15e9 * shift, f_bottom=1.9e9 * shift), False,
                      f"reached by band {edge_band} at FINE {rail}"))
    for ring, should_fail, label in cases:
        band, fail, edges = await search(dut, ring, n)
        dut._log.info("target %s: fail %d, band %d, %d edges", label, fail, band, edges)
        assert fail == should_fail
        if not should_fail:
            assert band in (0, 63)
            assert 0 <= ring.code_at(band, target) <= 511
