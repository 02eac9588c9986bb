"""cocotb testbench of fp_loader around the channel model: the tester's trim procedure and directed cases."""

import os
import pathlib

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from measure.reflect import choose, step_file
from model.bench import bond_resistance

CLOCK_NS = 20
RESET_CODE = 4
INPUTS = ("sdi", "shift", "commit", "sweep", "strobe")


class Reference:
    """The loader as the tester expects it, stepped on every rising clock edge."""

    def __init__(self):
        self.reset()

    def reset(self):
        self.shift_reg = 0
        self.shadow = RESET_CODE
        self.working = 0
        self.sweeping = False
        self.strobe_last = False

    def step(self, sdi, shift, commit, sweep, strobe):
        shift_reg, working = self.shift_reg, self.working
        if shift:
            shift_reg = ((self.shift_reg << 1) | sdi) & 7
        if sweep and not self.sweeping:
            working = 0
        elif self.sweeping and strobe and not self.strobe_last:
            working = (self.working + 1) & 7
        if commit:
            self.shadow = self.working if self.sweeping else self.shift_reg
        self.shift_reg, self.working = shift_reg, working
        self.sweeping, self.strobe_last = bool(sweep), bool(strobe)

    @property
    def code(self):
        return self.working if self.sweeping else self.shadow

    @property
    def sdo(self):
        return self.shift_reg >> 2


class Tester:
    """Drives the inputs on falling edges; a monitor steps the reference and compares every cycle."""

    input_names = INPUTS
    reference_type = Reference

    def __init__(self, dut):
        self.dut = dut
        self.reference = self.reference_type()
        self.failures = []
        self.measurements = 0
        self.waves = pathlib.Path(os.environ["LOADER_WAVES"])
        self.vterm = float(os.environ["LOADER_VTERM"])
        self.inputs = dict.fromkeys(self.input_names, 0)

    def fail(self, text):
        self.failures.append(text)
        self.dut._log.error(text)

    def output(self, name):
        value = getattr(self.dut, name).value
        if not value.is_resolvable:
            return None
        return int(value)

    def compare(self, where):
        if self.output("code") != self.reference.code or self.output("sdo") != self.reference.sdo:
            self.fail(f"{where}: code {self.output('code')} sdo {self.output('sdo')}, "
                      f"expected code {self.reference.code} sdo {self.reference.sdo}")

    async def monitor(self):
        while True:
            await RisingEdge(self.dut.clk)
            if self.dut.rst_n.value == 1:
                self.reference.step(**{name: int(getattr(self.dut, name).value) for name in self.input_names})
            await FallingEdge(self.dut.clk)
            self.compare(f"cycle at {cocotb.utils.get_sim_time('ns'):.0f} ns")

    async def cycle(self, count=1, **inputs):
        """Sets inputs at a falling edge and lets count clock cycles pass."""
        self.inputs.update(inputs)
        for name, value in self.inputs.items():
            getattr(self.dut, name).value = value
        for _ in range(count):
            await FallingEdge(self.dut.clk)

    async def reset(self, within_ns=5):
        """Asserts rst_n between edges, checks the outputs at once, and releases it before the next rising edge."""
        await Timer(within_ns, unit="ns")
        self.dut.rst_n.value = 0
        self.reference.reset()
        await Timer(2, unit="ns")
        self.compare("during reset")
        self.dut.rst_n.value = 1
        await FallingEdge(self.dut.clk)

    async def load(self, code, commit=True):
        for bit in (2, 1, 0):
            await self.cycle(shift=1, sdi=(code >> bit) & 1)
        await self.cycle(shift=0, sdi=0)
        if commit:
            await self.cycle(commit=1)
            await self.cycle(commit=0)

    async def strobe(self, count=1):
        for _ in range(count):
            await self.cycle(strobe=1)
            await self.cycle(strobe=0)

    async def measure(self, bond_nh):
        """One reflected step on the model at the bank's present code; returns peak and dynamic peak."""
        self.dut.inductance.value = bond_nh * 1e-9
        self.dut.resistance.value = bond_resistance(bond_nh * 1e-9)
        self.dut.launch.value = 1
        await RisingEdge(self.dut.done)
        self.dut.launch.value = 0
        path = self.waves / f"measure_{self.measurements}.txt"
        self.measurements += 1
        await FallingEdge(self.dut.clk)
        return step_file(path, self.vterm)

    async def trim(self, bond_nh):
        """The tester's procedure: sweep the eight codes, measure each, step round to the best and commit it."""
        await self.cycle(sweep=1)
        found = []
        for expected in range(8):
            if self.output("code") != expected:
                self.fail(f"sweep at {bond_nh} nH: the bank shows {self.output('code')}, expected {expected}")
            found.append(await self.measure(bond_nh))
            await self.strobe()
        if self.output("code") != 0:
            self.fail(f"sweep at {bond_nh} nH: eight strobes left code {self.output('code')}, not 000")
        best = choose([peak for peak, _ in found], [dynamic for _, dynamic in found])
        await self.strobe(best)
        await self.cycle(commit=1)
        await self.cycle(commit=0, sweep=0)
        await self.cycle()
        if self.output("code") != best:
            self.fail(f"trim at {bond_nh} nH: the bank holds {self.output('code')} after the sweep, best is {best}")
        again = await self.measure(bond_nh)
        if abs(again[0] - found[best][0]) > 1e-9:
            self.fail(f"trim at {bond_nh} nH: the committed code reads {again[0]:.4f} %, the sweep read {found[best][0]:.4f} %")
        return best, found[best][0]


@cocotb.test()
async def loader_around_the_model(dut):
    tester = Tester(dut)
    cocotb.start_soon(Clock(dut.clk, CLOCK_NS, unit="ns").start())
    dut.launch.value = 0
    dut.rst_n.value = 0
    await tester.cycle(2)
    dut.rst_n.value = 1
    cocotb.start_soon(tester.monitor())
    await tester.cycle()

    # Serial load and commit
    await tester.load(0b101)
    await tester.load(0b010)

    # Reset in the middle of a shift
    await tester.cycle(shift=1, sdi=1)
    await tester.cycle(shift=1, sdi=1)
    await tester.reset()
    await tester.cycle(shift=0, sdi=0)

    # Strobes outside sweep mode, and during a shift
    await tester.strobe(3)
    await tester.cycle(shift=1, sdi=1, strobe=1)
    await tester.cycle(shift=1, sdi=0, strobe=0)
    await tester.cycle(shift=0, commit=1)
    await tester.cycle(commit=0)

    # Sweep with a shift going on, a commit without a strobe, then with one in the same cycle
    await tester.cycle(sweep=1)
    await tester.strobe(2)
    await tester.cycle(shift=1, sdi=1, strobe=1)
    await tester.cycle(shift=0, strobe=0)
    await tester.cycle(commit=1)
    await tester.cycle(commit=0)
    await tester.cycle(commit=1, strobe=1)
    await tester.cycle(commit=0, strobe=0)

    # Leaving sweep without a commit, and entering again from 000
    await tester.strobe(2)
    await tester.cycle(sweep=0)
    await tester.cycle(sweep=1)
    await tester.strobe(9)
    await tester.cycle(sweep=0)

    # Strobe held high into sweep entry
    await tester.cycle(strobe=1)
    await tester.cycle(sweep=1)
    await tester.cycle(strobe=0)
    await tester.strobe(1)
    await tester.cycle(sweep=0)

    # Commit on the edge where sweep mode begins: it stores the shift register
    await tester.load(0b110, commit=False)
    await tester.cycle(sweep=1, commit=1)
    await tester.cycle(commit=0)
    await tester.strobe(2)
    await tester.cycle(sweep=0)
    await tester.cycle()
    if tester.output("code") != 0b110:
        tester.fail(f"commit where sweep begins: the bank holds {tester.output('code')}, expected the shift register's 6")

    # Commit on the edge where it ends: it stores the working code
    await tester.cycle(sweep=1)
    await tester.strobe(3)
    await tester.cycle(sweep=0, commit=1)
    await tester.cycle(commit=0)
    if tester.output("code") != 0b011:
        tester.fail(f"commit where sweep ends: the bank holds {tester.output('code')}, expected the working code 3")

    # Reset in sweep mode
    await tester.cycle(sweep=1)
    await tester.strobe(3)
    await tester.reset()
    await tester.cycle(sweep=0)

    # Trim procedure on the model
    chosen = {}
    for bond_nh in (1.0, 2.0, 3.0):
        chosen[bond_nh] = await tester.trim(bond_nh)

    results = pathlib.Path(os.environ["LOADER_RESULTS"])
    lines = [f"failures = {len(tester.failures)}", f"measurements = {tester.measurements}"]
    for bond_nh, (code, peak) in chosen.items():
        lines += [f"trim_code_{bond_nh:g}nh = {code}", f"trim_peak_{bond_nh:g}nh_pct = {peak:.4f}"]
    lines += [f"failure: {text}" for text in tester.failures]
    results.write_text("\n".join(lines) + "\n")
