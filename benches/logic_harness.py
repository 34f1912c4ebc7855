import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

from model.plant import Controls, Plant

PERIOD_NS = 20
# cycles that a whole calibration may take, start-up included
CALIBRATION_LIMIT = 80000
CONTROL, RATIO, STATUS, COUNT, VALID = 0, 1, 2, 3, 4
EDGE_INDEX, EDGE_COUNT, GAIN_INDEX, GAIN = 5, 13, 14, 15
ENABLE, CALIBRATE, CLEAR_ERROR, SKIP_CALIBRATION, SELF_TEST = 1, 2, 4, 8, 16
LOCK, CAL_ERROR, DEVIATION, BUSY, REFUSED, TEST_DONE, OUTSIDE = 1, 2, 4, 8, 16, 32, 64
COUNT_VALID = 1 << 15

# controller states that can end a ratio's calibration in failure, and the trim's charge
FAIL_STATE = 15
FAIL_CAUSES = {8: "limit", 10: "gain", 13: "trim"}
CHARGE_STATE, RISE_STATE = 11, 12

CONTROL_NAMES = ("en_bias", "en_reg", "en_cp", "trim", "tap_sel", "tap_en",
                 "preset", "band", "ratio", "restart")


class Timeout(Exception):
    pass


class Harness:
    """Closes the logic's loops around the plant, one reference cycle at a time."""

    def __init__(self, dut, plant=None):
        self.dut = dut
        self.plant = plant if plant is not None else Plant()
        self.cycle = 0
        self.done_count = 0
        self.stop_mon_at = None
        self.closures = []
        self.closure_cycles = []
        self.windows = []
        self.restart_last = 1
        self.failures = []
        self.state_last = 0
        self.charges = []
        self.charge_start = None
        self.write_cycle = None
        self.closure_delays = []
        self.wide_cycles = []
        self.lock_changes = []
        self.lock_last = 0

    async def start(self):
        dut = self.dut
        dut.rst_n.value = 0
        dut.addr.value = 0
        dut.wdata.value = 0
        dut.we.value = 0
        dut.above.value = 0
        dut.wide.value = 0
        dut.mon_clk.value = 0
        cocotb.start_soon(Clock(dut.clk_ref, PERIOD_NS, unit="ns").start())
        cocotb.start_soon(self._plant_loop())
        cocotb.start_soon(self._mon_clock())
        cocotb.start_soon(self._window_counter())
        for _ in range(4):
            await RisingEdge(dut.clk_ref)
        await FallingEdge(dut.clk_ref)
        dut.rst_n.value = 1
        for _ in range(4):
            await RisingEdge(dut.clk_ref)

    async def reset(self, plant):
        """Hold the logic in reset and swap in a fresh plant."""
        dut = self.dut
        await FallingEdge(dut.clk_ref)
        dut.rst_n.value = 0
        self.plant = plant
        self.stop_mon_at = None
        self.closures.clear()
        self.closure_cycles.clear()
        self.windows.clear()
        self.restart_last = 1
        self.failures.clear()
        self.charges.clear()
        self.closure_delays.clear()
        self.wide_cycles.clear()
        self.lock_changes.clear()
        self.write_cycle = None
        await self.cycles(4)
        await FallingEdge(dut.clk_ref)
        dut.rst_n.value = 1
        await self.cycles(4)

    async def _plant_loop(self):
        # The plant runs the reference cycle that began at the last rising edge. Its comparisons
        # lie near that edge, so wide and above are driven half a cycle after it.
        dut = self.dut
        while True:
            plant = self.plant
            await FallingEdge(dut.clk_ref)
            await ReadOnly()
            self.cycle += 1
            try:
                values = {name: int(getattr(dut, name).value) for name in CONTROL_NAMES}
                rst = int(dut.rst.value)
            except ValueError:
                values = dict(Controls().__dict__)
                rst = 1
            values["rst"] = rst
            if int(dut.we.value) == 1 and int(dut.addr.value) == RATIO:
                self.write_cycle = self.cycle
            if self.restart_last and not values["restart"]:
                self.closures.append((plant.rst_state, rst))
                self.closure_cycles.append(self.cycle)
                if self.write_cycle is not None:
                    self.closure_delays.append(self.cycle - 1 - self.write_cycle)
                    self.write_cycle = None
            self.restart_last = values["restart"]
            state = int(dut.sequencer.state.value)
            if state == FAIL_STATE and self.state_last != FAIL_STATE:
                cause = FAIL_CAUSES.get(self.state_last, str(self.state_last))
                self.failures.append((int(dut.sequencer.cal_slot.value) + 6, cause))
            if state == CHARGE_STATE and self.state_last != CHARGE_STATE:
                self.charge_start = plant.sourced
            if state == RISE_STATE and self.state_last != RISE_STATE and self.charge_start is not None:
                self.charges.append(plant.sourced - self.charge_start)
                self.charge_start = None
            self.state_last = state
            lock = int(dut.lock.value)
            if lock != self.lock_last:
                self.lock_changes.append((self.cycle, lock))
                self.lock_last = lock
            if self.stop_mon_at is not None and self.cycle >= self.stop_mon_at:
                plant.mon_dead = True
            compared = len(plant.widths)
            plant.step(Controls(**values), rst)
            if any(width > plant.wide_threshold for width in plant.widths[compared:]):
                self.wide_cycles.append(self.cycle)
            del plant.widths[:-4]
            await Timer(1, unit="ps")
            dut.wide.value = plant.wide
            dut.above.value = plant.above()

    async def _mon_clock(self):
        # edges placed on a continuous time line so the rounding to 1 ps does not accumulate
        dut = self.dut
        now_ps = 0.0
        edge_ps = 0.0
        level = 0
        while True:
            hz = self.plant.mon_hz()
            if hz <= 0:
                if level:
                    level = 0
                    dut.mon_clk.value = 0
                await Timer(PERIOD_NS, unit="ns")
                now_ps += PERIOD_NS * 1000
                edge_ps = now_ps
                continue
            edge_ps += 0.5e12 / hz
            wait = max(1, int(round(edge_ps - now_ps)))
            await Timer(wait, unit="ps")
            now_ps += wait
            level ^= 1
            dut.mon_clk.value = level

    async def _window_counter(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.clk_ref)
            await ReadOnly()
            if dut.window_done.value == 1:
                self.done_count += 1
                self.windows.append({
                    "cycle": self.cycle,
                    "count": int(dut.window_count.value),
                    "ratio": int(dut.ratio.value),
                    "valid": int(dut.sequencer.window_valid.value),
                    "deviation": int(dut.window_deviation.value),
                    "lock": int(dut.lock.value),
                })

    # bus
    async def write(self, addr, data):
        dut = self.dut
        await FallingEdge(dut.clk_ref)
        dut.addr.value = addr
        dut.wdata.value = data
        dut.we.value = 1
        await FallingEdge(dut.clk_ref)
        dut.we.value = 0

    async def read(self, addr):
        dut = self.dut
        await FallingEdge(dut.clk_ref)
        dut.addr.value = addr
        await RisingEdge(dut.clk_ref)
        await ReadOnly()
        value = dut.rdata.value
        await FallingEdge(dut.clk_ref)
        return int(value)

    async def status(self):
        return await self.read(STATUS)

    async def cycles(self, count):
        for _ in range(count):
            await RisingEdge(self.dut.clk_ref)

    async def wait_for(self, predicate, limit, step=8):
        """Wait until predicate() holds, checked every step cycles; returns the cycles waited."""
        waited = 0
        while waited <= limit:
            await ReadOnly()
            held = predicate()
            await Timer(1, unit="ps")
            if held:
                return waited
            await self.cycles(step)
            waited += step
        raise Timeout(f"condition not met in {limit} cycles")

    def busy(self):
        return int(self.dut.sequencer.busy.value) == 1

    def locked(self):
        return int(self.dut.lock.value) == 1

    async def codes(self):
        result = {}
        for n in range(6, 13):
            word = await self.read(n)
            result[n] = {"band": word & 7, "tap": word >> 3 & 31, "trim": word >> 8 & 15,
                         "valid": word >> 15 & 1}
        return result

    async def load_codes(self, codes):
        for n, code in codes.items():
            await self.write(n, code["band"] | code["tap"] << 3 | code["trim"] << 8)

    async def power_up(self, ratio=6, skip=False, limit=CALIBRATION_LIMIT):
        await self.write(RATIO, ratio)
        await self.write(CONTROL, ENABLE | (SKIP_CALIBRATION if skip else 0))
        await self.cycles(4)
        return await self.wait_for(lambda: not self.busy(), limit, step=64)
