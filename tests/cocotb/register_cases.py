"""Register block cases"""
import cocotb
from cocotb.clock import Clock
from cocotb.triggers import RisingEdge, Timer

N_ADDR = 0x00
CONTROL_ADDR = 0x04
COARSE_ADDR = 0x08
FINE_ADDR = 0x0C
GAIN_ADDR = 0x10
PERIOD_ADDR = 0x14
STATUS_ADDR = 0x18
BAND_ADDR = 0x1C
NORM_GAIN_ADDR = 0x20
LIMIT_ADDR = 0x24
TIMEOUT_BIT = 1 << 9
VREG_OK_BIT = 1 << 8
ACQ_FAIL_BIT = 1 << 10
CFG_ERR_BIT = 1 << 3
STATE_SHIFT = 4
CKR_PERIOD_PS = 3700
BIT_SKEW_PS = 50


async def clock(dut):
    dut.PCLK.value = 0
    await Timer(5, unit="ns")
    dut.PCLK.value = 1
    await Timer(5, unit="ns")


async def access(dut, address, data=None):
    """One APB transfer, returning (PRDATA, PSLVERR) from its access phase."""
    dut.PSEL.value = 1
    dut.PENABLE.value = 0
    dut.PWRITE.value = int(data is not None)
    dut.PADDR.value = address
    dut.PWDATA.value = data or 0
    await clock(dut)
    dut.PENABLE.value = 1
    dut.PCLK.value = 0
    await Timer(5, unit="ns")
    assert int(dut.PREADY.value) == 1
    result = (int(dut.PRDATA.value), int(dut.PSLVERR.value))
    dut.PCLK.value = 1
    await Timer(5, unit="ns")
    dut.PSEL.value = 0
    dut.PENABLE.value = 0
    return result


async def reset(dut):
    dut.PCLK.value = 0
    dut.PRESETN.value = 0
    dut.PSEL.value = 0
    dut.PENABLE.value = 0
    dut.PWRITE.value = 0
    dut.PADDR.value = 0
    dut.PWDATA.value = 0
    dut.CKR.value = 0
    dut.ckr_rst_n.value = 0
    dut.lock.value = 0
    dut.cal_fail.value = 0
    dut.acq_fail.value = 0
    dut.ref_loss.value = 0
    dut.vreg_ok.value = 0
    dut.pin_rst_n.value = 0
    dut.pd.value = 0
    dut.starting.value = 1
    dut.state.value = 0
    dut.band.value = 0
    dut.norm_gain.value = 0
    await Timer(3, unit="ns")
    dut.PRESETN.value = 1
    await clock(dut)


@cocotb.test()
async def refuses_n_outside_range(dut):
    """N = 7 and 13 are refused with PSLVERR and CFG_ERR and keep the old N; 8 to 12 pass."""
    await reset(dut)
    assert (await access(dut, N_ADDR))[0] == 10
    for value in (8, 12, 9):
        _, error = await access(dut, N_ADDR, value)
        assert error == 0 and int(dut.n.value) == value
    for value in (7, 13, 0x19):
        _, error = await access(dut, N_ADDR, value)
        read, _ = await access(dut, N_ADDR)
        status, _ = await access(dut, STATUS_ADDR)
        dut._log.info("write N = %d: PSLVERR %d, N reads %d, CFG_ERR %d, STATUS bit 3 %d", value, error,
                      read, int(dut.cfg_err.value), (status >> 3) & 1)
        assert error == 1 and read == 9 and int(dut.n.value) == 9
        assert int(dut.cfg_err.value) == 1 and (status >> 3) & 1
    await access(dut, STATUS_ADDR, 0x8)
    assert int(dut.cfg_err.value) == 0
    _, error = await access(dut, N_ADDR, 11)
    assert error == 0 and int(dut.cfg_err.value) == 0 and int(dut.n.value) == 11
    dut._log.info("CFG_ERR cleared by a write to STATUS, N = 11 accepted")


@cocotb.test()
async def configuration_round_trip(dut):
    """Reset values read back, and each configuration register takes a write."""
    await reset(dut)
    defaults = {CONTROL_ADDR: 0x8, COARSE_ADDR: 32, FINE_ADDR: 256, GAIN_ADDR: 16000, PERIOD_ADDR: 10240,
                LIMIT_ADDR: 200000}
    for address, value in defaults.items():
        read, error = await access(dut, address)
        assert (read, error) == (value, 0), f"register {address:#x} reads {read}"
    written = {CONTROL_ADDR: 0x5, COARSE_ADDR: 45, FINE_ADDR: 401, GAIN_ADDR: 41237, PERIOD_ADDR: 9000,
               LIMIT_ADDR: 0xABCDEF}
    for address, value in written.items():
        assert (await access(dut, address, value))[1] == 0
    for address, value in written.items():
        assert (await access(dut, address))[0] == value
    assert int(dut.start_locked.value) == 1 and int(dut.open_loop.value) == 0
    assert int(dut.gain_override.value) == 1 and int(dut.track_en.value) == 0
    assert int(dut.preset_fine.value) == 401 and int(dut.preset_gain.value) == 41237
    for address in (0x28, 0x80, BAND_ADDR, NORM_GAIN_ADDR):
        _, error = await access(dut, address, 1)
        assert error == 1, f"write to {address:#x} accepted"
    dut._log.info("defaults, writes and refused addresses checked")


async def idle(dut, cycles):
    for _ in range(cycles):
        await clock(dut)


@cocotb.test()
async def status_through_synchronisers(dut):
    """The flags reach the bus two PCLK edges after they change. STATE, BAND and NORM_GAIN come
    from a snapshot taken on CKR, and read as WAIT, 32 and 0 while the CKR logic is in reset."""
    await reset(dut)
    ckr = Clock(dut.CKR, CKR_PERIOD_PS, unit="ps").start()
    dut.lock.value = 1
    dut.cal_fail.value = 1
    dut.acq_fail.value = 1
    dut.vreg_ok.value = 1
    dut.state.value = 8
    dut.band.value = 17
    dut.norm_gain.value = 1234
    await Timer(1, unit="ns")
    status, _ = await access(dut, STATUS_ADDR)
    band, _ = await access(dut, BAND_ADDR)
    gain, _ = await access(dut, NORM_GAIN_ADDR)
    dut._log.info("in reset: STATUS %#x, BAND %d, NORM_GAIN %d", status, band, gain)
    assert (status >> STATE_SHIFT) & 0xF == 0 and band == 32 and gain == 0
    dut.lock.value = 0
    dut.cal_fail.value = 0
    dut.acq_fail.value = 0
    dut.vreg_ok.value = 0
    await idle(dut, 3)

    # Release the CKR side and watch the flags and the snapshot arrive
    dut.ckr_rst_n.value = 1
    dut.lock.value = 1
    dut.cal_fail.value = 1
    dut.acq_fail.value = 1
    dut.vreg_ok.value = 1
    await Timer(1, unit="ns")
    status, _ = await access(dut, STATUS_ADDR)
    dut._log.info("STATUS one edge after the change: %#x", status)
    assert status & 0x7FF == 0
    await idle(dut, 4)
    status, _ = await access(dut, STATUS_ADDR)
    band, _ = await access(dut, BAND_ADDR)
    gain, _ = await access(dut, NORM_GAIN_ADDR)
    dut._log.info("after the synchronisers: STATUS %#x, BAND %d, NORM_GAIN %d", status, band, gain)
    assert status == 0x1 | 0x2 | (8 << STATE_SHIFT) | VREG_OK_BIT | ACQ_FAIL_BIT
    assert band == 17 and gain == 1234

    # Hold the CKR side in reset again with CKR stopped
    ckr.cancel()
    dut.ckr_rst_n.value = 0
    await idle(dut, 3)
    status, _ = await access(dut, STATUS_ADDR)
    band, _ = await access(dut, BAND_ADDR)
    dut._log.info("in reset without CKR: STATE %d, BAND %d", (status >> STATE_SHIFT) & 0xF, band)
    assert (status >> STATE_SHIFT) & 0xF == 0 and band == 32


async def skewed_changes(dut, values, changes, spacing):
    """Move STATE, BAND and NORM_GAIN between two sets of values after CKR edges, one bit at a time."""
    for change in range(changes):
        for _ in range(spacing):
            await RisingEdge(dut.CKR)
        await Timer(100, unit="ps")
        for signal, value in zip((dut.state, dut.band, dut.norm_gain), values[change % 2]):
            for bit in range(len(signal)):
                mask = 1 << bit
                signal.value = (int(signal.value) & ~mask) | (value & mask)
                await Timer(BIT_SKEW_PS, unit="ps")


@cocotb.test()
async def status_read_while_state_changes(dut):
    """STATE moves between 3 and 4, BAND between 21 and 42 and NORM_GAIN between 0x5555 and 0xAAAA
    every three CKR cycles, with the bits of the bus changing 50 ps apart, as routing skews them,
    while the bus reads all three. Every read shows the old or the new value, and the last reads
    after the changes stop show the final ones."""
    values = ((4, 42, 0xAAAA), (3, 21, 0x5555))
    await reset(dut)
    dut.state.value, dut.band.value, dut.norm_gain.value = values[1]
    ckr = Clock(dut.CKR, CKR_PERIOD_PS, unit="ps").start()
    dut.ckr_rst_n.value = 1
    await idle(dut, 4)
    changes = 1200
    changer = cocotb.start_soon(skewed_changes(dut, values, changes, 3))
    seen = {"STATE": set(), "BAND": set(), "NORM_GAIN": set()}
    torn = []
    reads = 0
    while not changer.done():
        status, _ = await access(dut, STATUS_ADDR)
        band, _ = await access(dut, BAND_ADDR)
        gain, _ = await access(dut, NORM_GAIN_ADDR)
        reads += 1
        for name, value, allowed in (("STATE", (status >> STATE_SHIFT) & 0xF, (3, 4)), ("BAND", band, (21, 42)),
                                     ("NORM_GAIN", gain, (0x5555, 0xAAAA))):
            seen[name].add(value)
            if value not in allowed:
                torn.append((name, value))
    await idle(dut, 6)
    status, _ = await access(dut, STATUS_ADDR)
    band, _ = await access(dut, BAND_ADDR)
    gain, _ = await access(dut, NORM_GAIN_ADDR)
    ckr.cancel()
    dut._log.info("%d reads of each across %d changes: STATE %s, BAND %s, NORM_GAIN %s, %d torn", reads, changes,
                  sorted(seen["STATE"]), sorted(seen["BAND"]), [hex(value) for value in sorted(seen["NORM_GAIN"])],
                  len(torn))
    assert not torn, f"torn reads, first {torn[:4]}"
    assert all(len(values_seen) == 2 for values_seen in seen.values()), "the reads did not see both values"
    final = values[(changes - 1) % 2]
    assert ((status >> STATE_SHIFT) & 0xF, band, gain) == final


@cocotb.test()
async def configuration_refused_while_running(dut):
    """With RST_N high and PD low, writes of N, CONTROL and the four presets are refused with
    PSLVERR and CFG_ERR and change nothing, while START_LIMIT and STATUS still take writes. Two
    PCLK cycles after RST_N falls or PD rises the same writes are taken."""
    await reset(dut)
    writes = {N_ADDR: 12, CONTROL_ADDR: 0x5, COARSE_ADDR: 45, FINE_ADDR: 401, GAIN_ADDR: 41237, PERIOD_ADDR: 9000}
    defaults = {N_ADDR: 10, CONTROL_ADDR: 0x8, COARSE_ADDR: 32, FINE_ADDR: 256, GAIN_ADDR: 16000,
                PERIOD_ADDR: 10240}
    dut.pin_rst_n.value = 1
    await idle(dut, 2)
    for address, value in writes.items():
        _, error = await access(dut, address, value)
        read, _ = await access(dut, address)
        assert error == 1 and read == defaults[address], f"write to {address:#x} while running: {error}, {read}"
    assert int(dut.cfg_err.value) == 1 and int(dut.n.value) == 10
    assert (await access(dut, LIMIT_ADDR, 1234))[1] == 0 and (await access(dut, LIMIT_ADDR))[0] == 1234
    assert (await access(dut, STATUS_ADDR, CFG_ERR_BIT))[1] == 0 and int(dut.cfg_err.value) == 0
    dut._log.info("running: six configuration writes refused, START_LIMIT and STATUS written")
    for rst_n, pd in ((1, 1), (0, 0)):
        dut.pin_rst_n.value = rst_n
        dut.pd.value = pd
        await idle(dut, 2)
        for address, value in writes.items():
            assert (await access(dut, address, value))[1] == 0
            assert (await access(dut, address))[0] == value
            await access(dut, address, defaults[address])
        assert int(dut.cfg_err.value) == 0
        dut._log.info("RST_N %d, PD %d: the writes are taken", rst_n, pd)


async def timed_start(dut, rst_n, pd, starting, cycles):
    """Hold the start inputs for some PCLK cycles and return the time-out bit."""
    dut.pin_rst_n.value = rst_n
    dut.pd.value = pd
    dut.starting.value = starting
    for _ in range(cycles):
        await clock(dut)
    status, _ = await access(dut, STATUS_ADDR)
    return int(bool(status & TIMEOUT_BIT))


@cocotb.test()
async def start_timeout(dut):
    """START_TIMEOUT rises after LIMIT cycles of a start with RST_N high and PD low, holds until
    a write of 1 to STATUS bit 9, and does not rise while RST_N is low or PD high."""
    await reset(dut)
    await access(dut, LIMIT_ADDR, 40)
    assert await timed_start(dut, 1, 0, 1, 36) == 0
    assert await timed_start(dut, 1, 0, 0, 2) == 0, "the count did not restart when the start ended"
    assert await timed_start(dut, 1, 0, 1, 36) == 0
    assert await timed_start(dut, 1, 0, 1, 6) == 1
    assert await timed_start(dut, 0, 0, 1, 80) == 1, "START_TIMEOUT is not sticky"
    dut._log.info("START_TIMEOUT after 40 cycles of a start, and sticky")
    await access(dut, STATUS_ADDR, 0x8)
    assert await timed_start(dut, 0, 0, 1, 2) == 1, "a write of bit 3 cleared START_TIMEOUT"
    await access(dut, STATUS_ADDR, TIMEOUT_BIT)
    assert await timed_start(dut, 0, 0, 1, 2) == 0
    for rst_n, pd in ((0, 0), (1, 1)):
        assert await timed_start(dut, rst_n, pd, 1, 80) == 0, f"counted with RST_N {rst_n}, PD {pd}"
    dut._log.info("cleared by a write of bit 9, not counted with RST_N low or PD high")

