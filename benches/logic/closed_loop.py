"""safvane_ctrl in Icarus, closed around the discrete-time model of the analog core."""

import json
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
for path in (str(ROOT), str(HERE)):
    if path not in sys.path:
        sys.path.insert(0, path)

RTL = ROOT / "rtl/safvane_ctrl.sv"
NOMINAL = ROOT / "tests/cases/logic_nominal.json"
TEST_MODULE = "cases"

ADDR_CONTROL = 0
ADDR_STATUS = 1
ADDR_BAND = 2
ADDR_ICP = 3
ADDR_PRESET = 4
ADDR_COUNT = 5
ADDR_COUNT_HIGH = 6
ADDR_TRIM = 7
ADDR_SETTLE = 8

ENABLE = 0x01
MODE_N6 = 0x02
BYPASS = 0x04
AUTO_RELOCK = 0x08
BAND_OVERRIDE = 0x10
PRESET_OVERRIDE = 0x20
ICP_OVERRIDE = 0x40

STATES = {"IDLE": 0, "SETTLE": 1, "BAND": 2, "PRESET": 3, "TRIM": 4, "RESTORE": 5, "TRACK": 6, "LOCKED": 7,
          "BYPASS": 8, "FAILED": 9}

OUTPUTS = ("pd", "band", "icp", "vpre", "vpre_en", "inj_en", "pd_en", "n6", "bypass", "cnt_en", "cnt_clr")
PINS = OUTPUTS + ("lock", "cal_fail")

# The PFD's flags and the counter settle about a nanosecond after REFCLK rises, and the bus is driven a little
# before the edge, because a bus write in the same time step as the edge is seen one cycle late.
SETTLE_PS = 1000
SETUP_PS = 200


class LogicError(RuntimeError):
    pass


class Case:
    """Checks of one case, counted and kept with their messages."""

    def __init__(self, name, log=None):
        self.name = name
        self.checks = 0
        self.failed = []
        self.figures = {}
        self.log = log

    def check(self, condition, message):
        self.checks += 1
        if not condition:
            self.failed.append(message)
            if self.log:
                self.log.error("%s: %s", self.name, message)
        return bool(condition)

    def record(self):
        return {"case": self.name, "checks": self.checks, "failures": len(self.failed), "failed": self.failed,
                "figures": self.figures}


def save_record(case):
    results = os.environ.get("SAFVANE_RESULTS")
    if not results:
        raise LogicError("SAFVANE_RESULTS is not set")
    with open(results, "a") as handle:
        handle.write(json.dumps(case.record()) + "\n")


class Closed:
    """The RTL on a clock that this class drives, with Analog.cycle answering once per reference cycle."""

    def __init__(self, dut, analog):
        self.dut = dut
        self.analog = analog
        self.cycle = 0
        self.history = []
        self.forced_lead = 0
        self.forced_lag = 0
        self.edge_faults = []
        self.period_ps = 0
        self.set_reference(analog.f_ref)

    def set_reference(self, f_ref):
        """A new reference rate for the clock and the model alike."""
        self.analog.f_ref = float(f_ref)
        self.analog.t_ref = 1.0 / self.analog.f_ref
        self.period_ps = 2 * round(0.5e12 / f_ref)

    def pins(self):
        levels = {}
        for name in PINS:
            value = getattr(self.dut, name).value
            if not value.is_resolvable:
                raise LogicError(f"cycle {self.cycle}: output {name} is {value}")
            levels[name] = int(value)
        return levels

    def state(self):
        return int(self.dut.state.value)

    async def start(self, control=None):
        """Reset with the clock running, then release; returns with REFCLK low."""
        from cocotb.triggers import Timer
        dut = self.dut
        dut.refclk.value = 0
        dut.rst_n.value = 0
        dut.addr.value = 0
        dut.wdata.value = 0
        dut.wr.value = 0
        dut.cnt.value = 0
        dut.lead.value = 0
        dut.lag.value = 0
        await Timer(self.period_ps // 2, unit="ps")
        for _ in range(2):
            dut.refclk.value = 1
            await Timer(self.period_ps // 2, unit="ps")
            dut.refclk.value = 0
            await Timer(self.period_ps // 2, unit="ps")
        dut.rst_n.value = 1
        await Timer(self.period_ps // 4, unit="ps")
        self.cycle = 0
        self.history = []
        if control is not None:
            await self.write(ADDR_CONTROL, control)

    async def tick(self, cycles=1):
        from cocotb.triggers import Timer
        dut = self.dut
        for _ in range(cycles):
            levels = self.pins()
            levels["state"] = self.state()
            answer = self.analog.cycle(**{name: levels[name] for name in OUTPUTS})
            lead = answer["lead"] or self.forced_lead > 0
            lag = answer["lag"] or self.forced_lag > 0
            self.forced_lead = max(0, self.forced_lead - 1)
            self.forced_lag = max(0, self.forced_lag - 1)
            self.history.append({"cycle": self.cycle, **levels, **answer, "lead_in": lead, "lag_in": lag})

            await Timer(SETUP_PS, unit="ps")
            dut.refclk.value = 1
            await Timer(SETTLE_PS, unit="ps")
            # INJ_EN and PD_EN may move only on the falling edge
            for name in ("inj_en", "pd_en"):
                if int(getattr(dut, name).value) != levels[name]:
                    self.edge_faults.append((self.cycle, name))
            dut.cnt.value = answer["count"]
            dut.lead.value = int(lead)
            dut.lag.value = int(lag)
            await Timer(self.period_ps // 2 - SETTLE_PS, unit="ps")
            dut.refclk.value = 0
            await Timer(self.period_ps // 2 - SETUP_PS, unit="ps")
            self.cycle += 1

    async def write(self, addr, data):
        self.dut.addr.value = addr
        self.dut.wdata.value = data
        self.dut.wr.value = 1
        await self.tick()
        self.dut.wr.value = 0

    async def read(self, addr):
        self.dut.addr.value = addr
        self.dut.wr.value = 0
        await self.tick()
        value = self.dut.rdata.value
        if not value.is_resolvable:
            raise LogicError(f"cycle {self.cycle}: rdata at address {addr} is {value}")
        return int(value)

    async def run_until(self, condition, limit):
        """Cycles until condition(levels) holds at the start of a cycle, or None after limit cycles."""
        for count in range(limit + 1):
            levels = self.pins()
            levels["state"] = self.state()
            if condition(levels):
                return count
            if count < limit:
                await self.tick()
        return None

    def microseconds(self, cycles):
        return cycles * self.analog.t_ref * 1e6


# Runs from outside the simulator

def build(folder):
    from cocotb_tools.runner import get_runner
    runner = get_runner("icarus")
    runner.build(sources=[RTL], hdl_toplevel="safvane_ctrl", build_dir=Path(folder) / "sim_build",
                 timescale=("1ns", "1ps"), always=True, log_file=Path(folder) / "build.log")
    return runner


def simulate(folder, params_path=NOMINAL, cases=None):
    """Run the cases (all by default) and return their records; a crashed or missing case raises LogicError."""
    from cocotb_tools.runner import get_results
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    results = folder / "cases.jsonl"
    results.unlink(missing_ok=True)
    runner = build(folder)
    xml = runner.test(test_module=TEST_MODULE, hdl_toplevel="safvane_ctrl", testcase=cases,
                      test_dir=folder, results_xml=str(folder / "results.xml"),
                      extra_env={"SAFVANE_PARAMS": str(Path(params_path).resolve()),
                                 "SAFVANE_RESULTS": str(results)},
                      log_file=folder / "sim.log")
    try:
        tests, crashed = get_results(xml)
    except RuntimeError as error:
        raise LogicError(f"no cocotb results: {error}") from None
    records = [json.loads(line) for line in results.read_text().splitlines()] if results.exists() else []
    if crashed:
        raise LogicError(f"{crashed} of {tests} cases raised an error; see {folder / 'sim.log'}")
    if tests == 0 or len(records) != tests:
        raise LogicError(f"{tests} cases ran but {len(records)} recorded their checks; see {folder / 'sim.log'}")
    return records


CASE_FIGURES = {"lock_n8": ("lock_n8", "lock_us"), "relock_n6": ("mode_change", "relock_us")}


def run_case(case_name, params_path, folder):
    """One closed-loop case with the model parameters of a corner: lock_us for lock_n8, relock_us for relock_n6."""
    if case_name not in CASE_FIGURES:
        raise LogicError(f"unknown case {case_name!r}; known: {', '.join(CASE_FIGURES)}")
    test, figure = CASE_FIGURES[case_name]
    records = simulate(folder, params_path, [test])
    record = records[0]
    if figure not in record["figures"]:
        raise LogicError(f"{test} gave no {figure}: {'; '.join(record['failed']) or 'no lock'}")
    return {figure: record["figures"][figure], "figures": record["figures"], "checks": record["checks"],
            "failures": record["failures"], "failed": record["failed"]}
