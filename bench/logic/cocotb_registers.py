import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from model.controller import band_of, code_of, lines_of
from model.logic import LogicError

TREF_PS = 3334
OUTPUTS = ("leg", "seg", "bin", "nsel", "trim", "samp_trim", "preset", "filter_bypass", "lock", "prdata")

# ADDRESSES
CTRL, GAIN_ACQ, GAIN_TRK, HOP_SEL, HOP_UP, HOP_DN = range(6)
BAND, DAC, TRIM, SAMP_TRIM, STATUS, COUNT = range(6, 12)

# STATES
IDLE, BIAS, SEARCH, REACH, ACQUIRE, LOCKED, NO_BAND = range(7)

HOP_UP_RESET = [67, 68, 65, 64, 62, 59, 57, 53, 50, 48, 45, 42, 39, 36, 34, 0]
HOP_DN_RESET = [0, 55, 56, 54, 53, 52, 49, 48, 45, 43, 41, 38, 36, 33, 30, 28]


def known(dut, name):
    value = getattr(dut, name).value
    if not value.is_resolvable:
        raise AssertionError(f"{name} is unknown: {value}")
    return int(value)


def pin(dut, name):
    """An output's value, with band and dac decoded from their lines; a broken thermometer fails."""
    try:
        if name == "band":
            return band_of(known(dut, "leg"))
        if name == "dac":
            return code_of(known(dut, "seg"), known(dut, "bin"))
    except LogicError as error:
        raise AssertionError(str(error)) from None
    return known(dut, name)


def check_known(dut):
    for name in OUTPUTS:
        known(dut, name)


def check_lines(dut, band, code, label):
    """Every leg, segment and bin line against the band and code it must show."""
    found = tuple(known(dut, name) for name in ("leg", "seg", "bin"))
    wanted = lines_of(band, code)
    assert found == wanted, (f"{label}: leg {found[0]:015b} seg {found[1]:015b} bin {found[2]:03b}, expected "
                             f"{wanted[0]:015b} {wanted[1]:015b} {wanted[2]:03b} for band {band} code {code}")


async def start(dut, div_period_ps=None):
    """Clock running, reset pulsed and released, bus idle; returns the divider clock or None."""
    for name in ("psel", "penable", "pwrite", "paddr", "pwdata", "samp", "dcc", "div_clk"):
        getattr(dut, name).value = 0
    dut.rst_n.value = 1
    Clock(dut.ref_clk, TREF_PS, unit="ps").start(start_high=False)
    divider = None
    if div_period_ps:
        await Timer(1111, unit="ps")
        divider = Clock(dut.div_clk, div_period_ps, unit="ps")
        divider.start(start_high=False)
    await Timer(1, unit="ns")
    dut.rst_n.value = 0
    await Timer(5, unit="ns")
    dut.rst_n.value = 1
    for _ in range(4):
        await FallingEdge(dut.ref_clk)
    check_known(dut)
    return divider


async def write(dut, address, value):
    """APB write from a falling edge: setup cycle, then the access cycle whose rising edge writes."""
    await FallingEdge(dut.ref_clk)
    dut.psel.value = 1
    dut.penable.value = 0
    dut.pwrite.value = 1
    dut.paddr.value = address
    dut.pwdata.value = value
    await FallingEdge(dut.ref_clk)
    dut.penable.value = 1
    await FallingEdge(dut.ref_clk)
    dut.psel.value = 0
    dut.penable.value = 0
    dut.pwrite.value = 0


async def read(dut, address):
    await FallingEdge(dut.ref_clk)
    dut.psel.value = 1
    dut.penable.value = 0
    dut.pwrite.value = 0
    dut.paddr.value = address
    await FallingEdge(dut.ref_clk)
    dut.penable.value = 1
    await Timer(1, unit="ns")
    value = known(dut, "prdata")
    await FallingEdge(dut.ref_clk)
    dut.psel.value = 0
    dut.penable.value = 0
    return value


async def expect(dut, address, wanted, label):
    value = await read(dut, address)
    assert value == wanted, f"{label}: read 0x{value:02x} at 0x{address:x}, expected 0x{wanted:02x}"


async def state(dut):
    return await read(dut, STATUS) & 0x7


async def cycles(dut, count):
    for _ in range(count):
        await FallingEdge(dut.ref_clk)
    check_known(dut)


# CASES

@cocotb.test()
async def registers_reset(dut):
    await start(dut)
    wanted = {CTRL: 0x0E, GAIN_ACQ: 64, GAIN_TRK: 1, HOP_SEL: 0, HOP_UP: HOP_UP_RESET[0],
              HOP_DN: HOP_DN_RESET[0], BAND: 8, DAC: 64, TRIM: 16, SAMP_TRIM: 16, STATUS: IDLE, COUNT: 0}
    for address, value in wanted.items():
        await expect(dut, address, value, "reset value")
    for address in range(12, 16):
        await expect(dut, address, 0, "unused address")
    check_lines(dut, 8, 64, "after reset")
    pins = {"leg": 0x00FF, "seg": 0x00FF, "bin": 0, "nsel": 3, "trim": 16, "samp_trim": 16, "preset": 1,
            "filter_bypass": 1, "lock": 0}
    for name, value in pins.items():
        assert known(dut, name) == value, f"{name} = {known(dut, name)} after reset, expected {value}"
    for band in range(16):
        await write(dut, HOP_SEL, band)
        await expect(dut, HOP_UP, HOP_UP_RESET[band], f"HOP_UP reset of band {band}")
        await expect(dut, HOP_DN, HOP_DN_RESET[band], f"HOP_DN reset of band {band}")


@cocotb.test()
async def registers_read_back(dut):
    await start(dut)

    # writable registers, two patterns each, enable left low
    patterns = {CTRL: [(0x3E, 0x3E), (0xC0 | 0x14, 0x14)], GAIN_ACQ: [(0xA5, 0xA5), (0x5A, 0x5A)],
                GAIN_TRK: [(0x03, 0x03), (0x80, 0x80)], HOP_SEL: [(0xFB, 0x0B), (0x04, 0x04)],
                TRIM: [(0x7F, 0x1F), (0x05, 0x05)], SAMP_TRIM: [(0x6A, 0x0A), (0x15, 0x15)],
                BAND: [(0x7D, 0x0D), (0x02, 0x02)], DAC: [(0x2B, 0x2B), (0x71, 0x71)]}
    for address, pairs in patterns.items():
        for written, wanted in pairs:
            await write(dut, address, written)
            await cycles(dut, 2)
            await expect(dut, address, wanted, f"written 0x{written:02x}")

    # outputs follow the registers in IDLE
    assert known(dut, "nsel") == 2, "nsel does not follow CTRL"
    check_lines(dut, 2, 0x71, "in IDLE")
    for name, value in (("trim", 5), ("samp_trim", 0x15), ("preset", 1), ("filter_bypass", 1)):
        assert known(dut, name) == value, f"{name} = {known(dut, name)} in IDLE, expected {value}"

    # hop tables, a distinct entry per band and direction
    for band in range(16):
        await write(dut, HOP_SEL, band)
        await write(dut, HOP_UP, 0x80 | (band * 7 + 3))
        await write(dut, HOP_DN, 127 - band * 5)
    for band in range(16):
        await write(dut, HOP_SEL, band)
        await expect(dut, HOP_UP, band * 7 + 3, f"HOP_UP of band {band}")
        await expect(dut, HOP_DN, 127 - band * 5, f"HOP_DN of band {band}")

    # read-only registers ignore writes
    await write(dut, STATUS, 0xBF)
    await expect(dut, STATUS, IDLE, "STATUS after a write")
    await write(dut, COUNT, 0xFF)
    await expect(dut, COUNT, 0, "COUNT after a write")


@cocotb.test()
async def registers_force(dut):
    await start(dut, div_period_ps=TREF_PS)
    await write(dut, BAND, 0x85)
    await write(dut, DAC, 0x80 | 17)
    await write(dut, TRIM, 0x80 | 3)
    await write(dut, SAMP_TRIM, 0x80 | 29)
    await write(dut, CTRL, 0x07)

    # forced codes hold through the bias wait and the band search
    seen = set()
    for _ in range(140):
        await FallingEdge(dut.ref_clk)
        check_known(dut)
        check_lines(dut, 5, 17, "forced")
        for name, value in (("trim", 3), ("samp_trim", 29)):
            assert known(dut, name) == value, f"forced {name} reads {known(dut, name)}, expected {value}"
    for _ in range(3):
        seen.add(await state(dut))
    assert SEARCH in seen or REACH in seen, f"sequencer states {sorted(seen)} after the bias wait"

    # reads give the force bit and the live codes on the pins
    await expect(dut, BAND, 0x85, "forced BAND")
    await expect(dut, DAC, 0x80 | 17, "forced DAC")
    await expect(dut, TRIM, 0x80 | 3, "forced TRIM")
    await expect(dut, SAMP_TRIM, 0x80 | 29, "forced SAMP_TRIM")

    # force released, the sequencer's own codes return
    await write(dut, DAC, 17)
    await cycles(dut, 2)
    value = await read(dut, DAC)
    assert value & 0x80 == 0, "DAC force bit still set"
    assert await state(dut) == SEARCH, "the band search ended before the force was released"
    assert pin(dut, "dac") == 64, f"dac {pin(dut, 'dac')} in the band search once released, expected 64"

    # Every forced band and code on its lines, and read back in binary. A forced
    # code reaches the lines one edge after its write, through the integral path's preset.
    await write(dut, DAC, 0x80 | 64)
    for band in range(16):
        await write(dut, BAND, 0x80 | band)
        await cycles(dut, 1)
        check_lines(dut, band, 64, f"forced band {band}")
        await expect(dut, BAND, 0x80 | band, f"forced band {band}")
    for code in range(128):
        await write(dut, DAC, 0x80 | code)
        await cycles(dut, 1)
        check_lines(dut, 15, code, f"forced code {code}")
        await expect(dut, DAC, 0x80 | code, f"forced code {code}")


@cocotb.test()
async def manual_start(dut):
    await start(dut)
    await write(dut, BAND, 5)
    await write(dut, DAC, 100)
    await write(dut, TRIM, 7)
    await write(dut, SAMP_TRIM, 21)
    await cycles(dut, 2)
    check_lines(dut, 5, 100, "before enable")
    for name, value in (("trim", 7), ("samp_trim", 21), ("preset", 1), ("filter_bypass", 1)):
        assert known(dut, name) == value, f"{name} = {known(dut, name)} before enable, expected {value}"

    # CTRL write; its access edge A, then the release edge R
    dut.samp.value = 1
    await FallingEdge(dut.ref_clk)
    dut.psel.value = 1
    dut.pwrite.value = 1
    dut.paddr.value = CTRL
    dut.pwdata.value = 0x17
    await FallingEdge(dut.ref_clk)
    dut.penable.value = 1
    await RisingEdge(dut.ref_clk)
    await FallingEdge(dut.ref_clk)
    dut.psel.value = 0
    dut.penable.value = 0
    dut.pwrite.value = 0
    assert known(dut, "preset") == 1, "preset dropped on the CTRL write's access edge"
    assert known(dut, "filter_bypass") == 1, "filter_bypass dropped on the CTRL write's access edge"
    await RisingEdge(dut.ref_clk)
    await FallingEdge(dut.ref_clk)
    assert known(dut, "preset") == 0, "preset still high one edge after the CTRL write"
    assert known(dut, "filter_bypass") == 0, "filter_bypass still high when the loop is released"
    assert pin(dut, "dac") == 100, f"dac {pin(dut, 'dac')} at the release edge, expected the held 100"
    await FallingEdge(dut.ref_clk)
    assert pin(dut, "dac") in (100, 101), f"dac {pin(dut, 'dac')} after one high decision"
    for name, value in (("band", 5), ("trim", 7), ("samp_trim", 21), ("nsel", 3), ("lock", 0)):
        assert pin(dut, name) == value, f"{name} = {pin(dut, name)} in manual, expected {value}"
    assert await state(dut) == ACQUIRE, "manual start is not in ACQUIRE"
    await cycles(dut, 20)
    assert pin(dut, "dac") > 100, "a run of high decisions does not raise the DAC"


@cocotb.test()
async def sticky_loss(dut):
    divider = await start(dut, div_period_ps=TREF_PS)
    await write(dut, BAND, 9)
    await write(dut, DAC, 64)

    # alternating decisions and a divider at the reference rate lock within three windows
    async def alternate():
        while True:
            await FallingEdge(dut.ref_clk)
            dut.samp.value = 1 - int(dut.samp.value)

    toggler = cocotb.start_soon(alternate())
    await write(dut, CTRL, 0x17)
    for _ in range(160):
        await FallingEdge(dut.ref_clk)
        if known(dut, "lock"):
            break
    assert known(dut, "lock") == 1, "no lock with the divider at the reference rate"
    status = await read(dut, STATUS)
    assert status == (0x10 | LOCKED), f"STATUS 0x{status:02x} in lock"
    count = await read(dut, COUNT)
    assert abs(count - 32) <= 1, f"COUNT {count} in lock"

    # divider stopped: the next window loses lock
    divider.stop()
    for _ in range(80):
        await FallingEdge(dut.ref_clk)
        if not known(dut, "lock"):
            break
    assert known(dut, "lock") == 0, "lock held with the divider stopped"
    await cycles(dut, 2)
    status = await read(dut, STATUS)
    assert status & 0x40, f"STATUS 0x{status:02x} has no sticky loss"
    assert status & 0x7 == ACQUIRE, f"STATUS 0x{status:02x}: manual loss does not return to ACQUIRE"

    # only a write with bit 6 clears it
    await write(dut, STATUS, 0x3F)
    assert await read(dut, STATUS) & 0x40, "sticky loss cleared by a write without bit 6"
    await write(dut, STATUS, 0x40)
    assert not await read(dut, STATUS) & 0x40, "sticky loss not cleared by writing bit 6"
    await cycles(dut, 70)
    assert not await read(dut, STATUS) & 0x40, "sticky loss set again outside lock"
    toggler.cancel()
