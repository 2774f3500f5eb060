import cocotb
import numpy as np
from cocotb.triggers import FallingEdge

from harness import (ALIGN, CTRL, DETECTOR_TRIM, ERROR, ERRORS, KICK, PD, SYMBOLS, TERM, THR_HI, THR_LO, THR_MID,
                     Bench, finished, signed)
from klorx.prbs import prbs7

# OVERRIDE BITS OF CTRL
PRBS_MODE, TERM_OVR, KICK_OVR, THR_OVR, PD_OVR = 0x1, 0x4, 0x8, 0x10, 0x20
TRIP_PERIODS = 8               # CLK312 periods of a RAIL_HI pulse
TRIM_TRIPS = 40                # trips placed inside the detector trim


class Stimulus:
    """Fixed answers on the analog ports instead of the model.

    PRBS7 bits, TERM_CMP high below one code, a sampler that flips every kick_code
    codes of kick, and quiet rails unless a trip is set.
    """

    def __init__(self, term_flip=12, flip_at=None, kick_code=40, kick_start=10, leak=0.0):
        self.bits = np.tile(prbs7(254), 4000)
        self.position = 0
        self.term_flip = term_flip
        self.flip_at = flip_at         # symbol whose MSB is inverted once
        self.kick_code = kick_code     # HANDBACK codes for half a UI
        self.kick_start = kick_start   # first sampler flip going up
        self.leak = leak               # codes of shift a CLK312 period while CP_RST is low
        self.walk = 0.0
        self.trip = None               # (CLK312 period, symbols dropped) of one RAIL_HI pulse
        self.periods = 0

    def sampler(self, controls):
        """Reference level at the shifted clock: KICK_UP moves it earlier, KICK_DN later."""
        enabled = bin(controls["kick_dn"]).count("1") - bin(controls["kick_up"]).count("1")
        shift = enabled * controls["handback"] + int(self.walk)
        phase = (self.kick_code + self.kick_start + shift) % (2 * self.kick_code)
        return phase < self.kick_code

    def advance(self, count, controls):
        """One CLK312 period after another, so that a trip or a slip can land in either half of a word."""
        if count % SYMBOLS:
            raise ValueError(f"the stimulus runs in whole CLK312 periods of {SYMBOLS} symbols")
        periods = [self._period(controls) for _ in range(count // SYMBOLS)]
        last = periods[-1]
        return {**last, "msb": np.concatenate([p["msb"] for p in periods]),
                "lsb": np.concatenate([p["lsb"] for p in periods])}

    def _period(self, controls):
        self.periods += 1
        self.walk = 0.0 if controls["cp_rst"] else self.walk + self.leak
        rail_hi = False
        if self.trip is not None:
            start, dropped = self.trip
            rail_hi = start <= self.periods < start + TRIP_PERIODS
            if self.periods == start:
                self.position += 2 * dropped
        pair = self.bits[self.position:self.position + 2 * SYMBOLS]
        msb, lsb = pair[0::2].copy(), pair[1::2].copy()
        if self.flip_at is not None and self.position // 2 <= self.flip_at < self.position // 2 + SYMBOLS:
            msb[self.flip_at - self.position // 2] ^= 1
        self.position = (self.position + 2 * SYMBOLS) % (254 * 3000)
        return {"msb": msb, "lsb": lsb, "term_cmp": controls["term_trim"] < self.term_flip,
                "rail_hi": rail_hi, "rail_lo": False, "phase_smp": self.sampler(controls)}


def stream_offset(word, bits):
    """Offset of the word's 128 bits, bit 0 first, in one period of the stream, or None."""
    text = "".join(str(b) for b in bits[:254 + 128])
    chunk = "".join(str((word >> i) & 1) for i in range(128))
    found = text.find(chunk)
    return None if found < 0 else found


async def skip_to_run(bench):
    await bench.write(KICK, 40)
    await bench.write(THR_LO, (-60) & 0xFF)
    await bench.write(THR_MID, 0)
    await bench.write(THR_HI, 60)
    await bench.write(CTRL, PRBS_MODE | TERM_OVR | KICK_OVR | THR_OVR | 0x2)
    return await bench.run(2000, finished)


@cocotb.test()
async def word_in_time_order(dut):
    """WORD holds 128 consecutive bits of the stream, first bit in bit 0."""
    stimulus = Stimulus()
    bench = Bench(dut, stimulus)
    await bench.start()
    await bench.run(16)
    offsets = []
    for _ in range(4):
        await FallingEdge(dut.wclk)
        offsets.append(stream_offset(int(dut.word.value), stimulus.bits))
    assert None not in offsets, f"WORD is not a piece of the stream: {offsets}"
    steps = {(b - a) % 127 for a, b in zip(offsets, offsets[1:])}
    assert steps == {128 % 127}, f"consecutive words do not follow each other: {offsets}"


@cocotb.test()
async def termination_search(dut):
    """The search ends on the first code whose comparator is low, for codes far apart."""
    bench = Bench(dut, None)
    for flip in (5, 27):
        await bench.start(Stimulus(term_flip=flip))
        await bench.run(600, lambda status: (status & 0xF) > 1)
        code = await bench.read(TERM)
        assert code == flip, f"termination code {code}, comparator flips at {flip}"


@cocotb.test()
async def kick_calibration(dut):
    """K from two flips going up, and from one flip each way when the second lies past code 63."""
    bench = Bench(dut, None)
    for kick_code, kick_start in ((40, 10), (50, 30)):
        await bench.start(Stimulus(kick_code=kick_code, kick_start=kick_start))
        await bench.run(3000, lambda status: (status & 0xF) > 3)
        found = await bench.read(KICK)
        dut._log.info("sampler flips every %d codes, kick code %d", kick_code, found)
        assert found == kick_code, f"kick code {found}, sampler flips every {kick_code} codes"


@cocotb.test()
async def kick_calibration_with_leak(dut):
    """K is unchanged by an integrator that walks the clock whenever it is out of reset."""
    bench = Bench(dut, None)
    await bench.start(Stimulus(kick_code=34, kick_start=10, leak=0.05))
    await bench.run(3000, lambda status: (status & 0xF) > 3)
    found = await bench.read(KICK)
    assert found == 34, f"kick code {found}, sampler flips every 34 codes"


@cocotb.test()
async def termination_out_of_range(dut):
    """A comparator that is low at every code sets error code 1."""
    bench = Bench(dut, Stimulus(term_flip=0))
    await bench.start()
    status = await bench.run(1000, finished)
    assert status & 0x20, f"no error, status {status:#x}"
    assert await bench.read(ERROR) == 1


@cocotb.test()
async def checker_counts_one_error(dut):
    """With every code overridden the word aligns, and one flipped MSB counts as one error."""
    stimulus = Stimulus()
    bench = Bench(dut, stimulus)
    await bench.start()
    status = await skip_to_run(bench)
    assert status & 0x10 and status & 0x40, f"not aligned, status {status:#x}"
    await bench.write(ERRORS, 0)
    await bench.run(64)
    assert await bench.read(ERRORS) == 0
    stimulus.flip_at = stimulus.position // 2 + 200
    await bench.run(64)
    assert await bench.read(ERRORS) == 1
    assert (await bench.read(ALIGN)) >> 8 == 0


@cocotb.test()
async def overrides_reach_the_ports(dut):
    """Override values drive the ports and read back from their registers."""
    bench = Bench(dut, Stimulus())
    await bench.start()
    await bench.write(TERM, 9)
    await bench.write(PD, (-3) & 0x1F)
    await bench.write(KICK, 40)
    await bench.write(THR_LO, (-60) & 0xFF)
    await bench.write(THR_MID, 0)
    await bench.write(THR_HI, 60)
    await bench.write(CTRL, PRBS_MODE | TERM_OVR | KICK_OVR | THR_OVR | PD_OVR | 0x2)
    status = await bench.run(2000, finished)
    assert status & 0x10, f"not done, status {status:#x}"
    assert int(dut.term_trim.value) == 9
    assert int(dut.pd_trim.value) == (-3) & 0x1F
    assert int(dut.handback.value) == 40
    assert [int(dut.thr_lo.value), int(dut.thr_mid.value), int(dut.thr_hi.value)] == [(-60) & 0xFF, 0, 60]
    assert await bench.read(THR_LO) == (-60) & 0xFFFF
    assert await bench.read(KICK) == 40


async def slip_after_trip(dut, dropped, prbs_mode):
    """A rail trip with a symbol lost (dropped 1) or repeated (dropped -1) by the slice."""
    stimulus = Stimulus()
    bench = Bench(dut, stimulus)
    await bench.start()
    status = await skip_to_run(bench)
    assert status & 0x40, f"not aligned, status {status:#x}"
    await bench.write(CTRL, prbs_mode | TERM_OVR | KICK_OVR | THR_OVR)
    await bench.write(ALIGN, 0)
    stimulus.trip = (stimulus.periods + 20, dropped)
    await bench.run(400)
    await bench.write(ERRORS, 0)
    status = await bench.run(64)
    return status, await bench.read(ALIGN), await bench.read(ERRORS)


@cocotb.test()
async def slip_is_taken_back(dut):
    """In PRBS mode a lost symbol moves the word one symbol earlier, a repeated one later."""
    for dropped, offset in ((1, 31), (-1, 33)):
        status, align, errors = await slip_after_trip(dut, dropped, PRBS_MODE)
        assert status & 0x40 and not status & 0x20, f"status {status:#x}"
        assert align == (1 << 8) | offset, f"ALIGN {align:#x}, offset {offset} and one realignment expected"
        assert errors == 0, f"{errors} errors after the realignment"


@cocotb.test()
async def traffic_keeps_alignment(dut):
    """With PRBS_MODE clear a recentring never moves the word."""
    status, align, errors = await slip_after_trip(dut, 1, 0)
    assert status & 0x40 and not status & 0x20, f"status {status:#x}"
    assert align == 32, f"ALIGN {align:#x}, the word moved in traffic"
    assert errors == 0


@cocotb.test()
async def trips_during_detector_trim(dut):
    """Trips at forty offsets inside the trim's tracking are served, and the trim still ends.

    Every code gives the same plateaus here, so the middle of all 32 codes, -1, is kept.
    """
    stimulus = Stimulus()
    bench = Bench(dut, stimulus)
    await bench.start()
    status = await bench.run(6000, lambda status: (status & 0xF) == DETECTOR_TRIM or finished(status))
    assert (status & 0xF) == DETECTOR_TRIM, f"no detector trim, status {status:#x}"

    # Each trip lands one CLK312 period later after the previous recentring than the trip before.
    for delay in range(TRIM_TRIPS):
        stimulus.trip = (stimulus.periods + 1 + delay, 0)
        await bench.run(200, lambda status: bool(status & 0x80))
        status = await bench.run(200, lambda status: not status & 0x80)
        if (status & 0xF) != DETECTOR_TRIM:
            break
    status = await bench.run(6000, finished)
    trim_trips = sum(phase == DETECTOR_TRIM for _, phase in bench.recentrings)
    assert status & 0x10 and not status & 0x20, f"status {status:#x}, error {await bench.read(ERROR)}"
    assert trim_trips >= TRIM_TRIPS // 2, f"only {trim_trips} trips inside the detector trim"
    assert signed(await bench.read(PD), 16) == -1
