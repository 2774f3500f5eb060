import numpy as np
from cocotb import start_soon
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge

CLK312_PS = 3200
SYMBOLS = 32                   # one CLK312 period
WORD = 2 * SYMBOLS             # one WCLK period
CONTROLS = ("thr_lo", "thr_mid", "thr_hi", "term_trim", "pd_trim", "cp_rst", "cp_hold", "kick_up", "kick_dn",
            "handback", "swap_in", "swap_out")
SENSED = ("term_cmp", "rail_hi", "rail_lo", "phase_smp")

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


def pack_d312(msb, lsb):
    msb = np.asarray(msb)
    lsb = np.asarray(lsb)
    if msb.shape != (SYMBOLS,) or lsb.shape != (SYMBOLS,):
        raise ValueError(f"need {SYMBOLS} MSBs and LSBs")
    bits = np.concatenate((msb[_SYMBOL], lsb[_SYMBOL]))
    if not ((bits == 0) | (bits == 1)).all():
        raise ValueError("bits must be 0 or 1")
    return int.from_bytes(np.packbits(bits.astype(np.uint8), bitorder="little").tobytes(), "little")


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
        self.ports = {}
        self.sensed = {}                 # comparator outputs as last driven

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
            for name in SENSED:
                getattr(dut, name).value = 0
                self.sensed[name] = 0
            self.ports = {name: getattr(dut, name) for name in CONTROLS + SENSED + ("d312", "wclk")}
            Clock(dut.clk312, CLK312_PS, unit="ps").start()
            start_soon(self.drive())
            self.running = True
        for _ in range(4):
            await RisingEdge(dut.clk312)
        dut.rst_n.value = 1
        for _ in range(4):
            await RisingEdge(dut.wclk)

    def controls(self):
        value = {name: int(self.ports[name].value) for name in CONTROLS}
        for name, bits in (("thr_lo", 8), ("thr_mid", 8), ("thr_hi", 8), ("pd_trim", 5)):
            value[name] = signed(value[name], bits)
        for name in ("cp_rst", "cp_hold", "swap_in", "swap_out"):
            value[name] = bool(value[name])
        return value

    async def drive(self):
        """The plant advances a word a WCLK period, with the controls of that period.

        Its two halves are launched on the falling edges of CLK312 in the WCLK period,
        as the slice launches them, and the comparators follow with the second half.
        Nothing is launched while WCLK is held in reset.
        """
        ports = self.ports
        falling = FallingEdge(self.dut.clk312)
        while True:
            await falling
            if not ports["wclk"].value:
                continue
            result = self.plant.advance(WORD, self.controls())
            msb, lsb = result["msb"], result["lsb"]
            ports["d312"].value = pack_d312(msb[:SYMBOLS], lsb[:SYMBOLS])
            await falling
            ports["d312"].value = pack_d312(msb[SYMBOLS:], lsb[SYMBOLS:])
            for name in SENSED:
                level = int(result[name])
                if level != self.sensed[name]:
                    ports[name].value = level
                    self.sensed[name] = level
            self.periods += 2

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
