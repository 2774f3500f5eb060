import numpy as np
from cocotb import start_soon
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge

CLK312_PS = 3200
SYMBOLS = 32                   # one CLK312 period

# REGISTER ADDRESSES
CTRL, STATUS, ERROR, TERM, THR_LO, THR_MID, THR_HI, PD, KICK, MIN_OPENING, ERRORS, RECENTRE, ALIGN, \
    CYCLES, WIDTH = range(15)

# PHASES AND ERROR CODES
ADAPT, DETECTOR_TRIM, RUN = 5, 6, 8
ERROR_NAMES = {0: "ok", 1: "termination trim", 2: "integrator reset", 3: "kick calibration",
               4: "loop release", 5: "threshold adaptation", 6: "detector trim", 7: "word alignment",
               8: "recentring"}

# D312 BIT ORDER
# D312[4k+j] carries the MSB and D312[32+4k+j] the LSB of symbol 8j+k.
_SYMBOL = np.array([8 * j + k for k in range(8) for j in range(4)])
_WEIGHT = np.array([1 << (4 * k + j) for k in range(8) for j in range(4)], dtype=np.uint64)


def pack_d312(msb, lsb):
    msb = np.asarray(msb)
    lsb = np.asarray(lsb)
    if msb.shape != (SYMBOLS,) or lsb.shape != (SYMBOLS,):
        raise ValueError(f"need {SYMBOLS} MSBs and LSBs")
    if not (np.isin(msb, (0, 1)).all() and np.isin(lsb, (0, 1)).all()):
        raise ValueError("bits must be 0 or 1")
    low = int(np.dot(msb[_SYMBOL].astype(np.uint64), _WEIGHT))
    high = int(np.dot(lsb[_SYMBOL].astype(np.uint64), _WEIGHT))
    return low | (high << 32)


def signed(value, bits):
    value &= (1 << bits) - 1
    return value - (1 << bits) if value >> (bits - 1) else value


class Bench:
    """The logic with a model of the analog slice on its ports."""

    def __init__(self, dut, plant):
        self.dut = dut
        self.plant = plant
        self.periods = 0                 # CLK312 periods driven
        self.recentrings = []            # (direction, phase at its start)
        self.phase = 0
        self.recentring = False
        self.running = False

    # CLOCK, RESET AND DATA
    async def start(self, plant=None):
        """Resets the logic. A new plant replaces the old one while reset is held."""
        dut = self.dut
        dut.rst_n.value = 0
        if plant is not None:
            self.plant = plant
            self.recentrings = []
            self.phase = 0
            self.recentring = False
        if not self.running:
            dut.d312.value = 0
            dut.reg_addr.value = 0
            dut.reg_wdata.value = 0
            dut.reg_we.value = 0
            for name in ("term_cmp", "rail_hi", "rail_lo", "phase_smp"):
                getattr(dut, name).value = 0
            Clock(dut.clk312, CLK312_PS, unit="ps").start()
            start_soon(self.drive())
            self.running = True
        for _ in range(4):
            await RisingEdge(dut.clk312)
        dut.rst_n.value = 1
        for _ in range(4):
            await RisingEdge(dut.wclk)

    def controls(self):
        dut = self.dut
        return {
            "thr_lo": signed(int(dut.thr_lo.value), 8), "thr_mid": signed(int(dut.thr_mid.value), 8),
            "thr_hi": signed(int(dut.thr_hi.value), 8), "term_trim": int(dut.term_trim.value),
            "pd_trim": signed(int(dut.pd_trim.value), 5), "cp_rst": bool(dut.cp_rst.value),
            "cp_hold": bool(dut.cp_hold.value), "kick_up": int(dut.kick_up.value),
            "kick_dn": int(dut.kick_dn.value), "handback": int(dut.handback.value),
            "swap_in": bool(dut.swap_in.value), "swap_out": bool(dut.swap_out.value),
        }

    async def drive(self):
        """Data are launched on CLK312's falling edge, as the slice launches them."""
        dut = self.dut
        while True:
            await FallingEdge(dut.clk312)
            result = self.plant.advance(SYMBOLS, self.controls())
            dut.d312.value = pack_d312(result["msb"], result["lsb"])
            dut.term_cmp.value = int(result["term_cmp"])
            dut.rail_hi.value = int(result["rail_hi"])
            dut.rail_lo.value = int(result["rail_lo"])
            dut.phase_smp.value = int(result["phase_smp"])
            self.periods += 1

    # REGISTER BUS
    async def read(self, address):
        dut = self.dut
        dut.reg_addr.value = address
        await RisingEdge(dut.wclk)
        await RisingEdge(dut.wclk)
        await FallingEdge(dut.wclk)
        return int(dut.reg_rdata.value)

    async def write(self, address, value):
        dut = self.dut
        await FallingEdge(dut.wclk)
        dut.reg_addr.value = address
        dut.reg_wdata.value = value
        dut.reg_we.value = 1
        await FallingEdge(dut.wclk)
        dut.reg_we.value = 0

    async def codes(self):
        return {
            "term_code": await self.read(TERM),
            "thr_codes": [signed(await self.read(address), 16) for address in (THR_LO, THR_MID, THR_HI)],
            "pd_trim": signed(await self.read(PD), 16),
            "kick_code": await self.read(KICK),
            "width": await self.read(WIDTH),
            "error_code": await self.read(ERROR),
            "cycles": await self.read(CYCLES),
        }

    # WAITING
    async def run(self, periods, stop=None):
        """Runs up to periods WCLK periods, watching STATUS, and returns the last status word.

        stop(status) ends the wait early. Each recentring is logged with the phase
        in which it began.
        """
        dut = self.dut
        await FallingEdge(dut.wclk)
        dut.reg_addr.value = STATUS
        await FallingEdge(dut.wclk)
        status = 0
        for _ in range(periods):
            await FallingEdge(dut.wclk)
            status = int(dut.reg_rdata.value)
            if status & 0x80 and not self.recentring:
                direction = "later" if int(dut.kick_up.value) else "earlier"
                self.recentrings.append((direction, self.phase))
            self.recentring = bool(status & 0x80)
            self.phase = status & 0xF
            if stop is not None and stop(status):
                break
        return status


def finished(status):
    return bool(status & 0x30)


BRINGUP_LIMIT = 20000          # WCLK periods


async def bring_up(bench, limit=BRINGUP_LIMIT, plant=None):
    """Resets, then waits for done or an error, and returns the codes and status."""
    await bench.start(plant)
    status = await bench.run(limit, finished)
    codes = await bench.codes()
    if status & 0x10:
        codes["status"] = "ok"
    elif status & 0x20:
        codes["status"] = ERROR_NAMES.get(codes["error_code"], "unknown")
    else:
        codes["status"] = "time-out"
    codes["phase"] = status & 0xF
    return codes
