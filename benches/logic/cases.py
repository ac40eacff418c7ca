"""Cases of the logic bench, each a cocotb test that counts its checks."""

import os
from dataclasses import replace
from pathlib import Path

import cocotb

from closed_loop import (ADDR_BAND, ADDR_CONTROL, ADDR_COUNT, ADDR_COUNT_HIGH, ADDR_ICP, ADDR_PRESET, ADDR_SETTLE,
                         ADDR_STATUS, ADDR_TRIM, AUTO_RELOCK, BAND_OVERRIDE, BYPASS, ENABLE, ICP_OVERRIDE, MODE_N6,
                         PRESET_OVERRIDE, STATES, Case, Closed, save_record)
from model import loop

DEFAULT = ENABLE | AUTO_RELOCK
BETA_RANGE = (0.061, 0.172)
LOCK_LIMIT_US = 10.0
RELOCK_LIMIT_US = 3.0
# LEAD and LAG fire beyond 60 ps, which is 0.6 % of a 100 MHz reference
FREQUENCY_TOLERANCE = 0.006
SLOW_TABLE = Path(__file__).resolve().parents[2] / "tests/cases/logic_ss.json"


def nominal():
    return loop.load_params(os.environ["SAFVANE_PARAMS"])


def setup(dut, name, params=None, f_ref=None, start_phase=0.0):
    params = params or nominal()
    closed = Closed(dut, loop.Analog(params, f_ref=f_ref, start_phase=start_phase))
    return closed, Case(name, dut._log)


def first_injection(history):
    for index in range(1, len(history) - 1):
        if history[index]["inj_en"] and not history[index - 1]["inj_en"]:
            return history[index], history[index + 1]
    return None, None


def band_searches(history):
    """(N, counts by band, band kept) of every band search that ran its four windows."""
    searches, counts = [], {}
    for before, entry in zip(history, history[1:]):
        if entry["state"] == STATES["BAND"] and before["cnt_en"] and not entry["cnt_en"] and not entry["cnt_clr"]:
            # every search starts at band 8
            if before["band"] == 8:
                counts = {}
            counts[before["band"]] = entry["count"]
        if before["state"] == STATES["BAND"] and entry["state"] == STATES["PRESET"] and len(counts) == 4:
            searches.append((6 if entry["n6"] else 8, counts, entry["band"]))
            counts = {}
    return searches


def check_band_searches(case, label, history):
    """Every band search in history ends on the band that the model's search takes from the same counts."""
    searches = band_searches(history)
    if not case.check(searches, f"{label}: no band search seen"):
        return []
    for n, counts, band in searches:
        try:
            expected = loop.band_search(lambda trial: counts[trial], n)[0]
        except KeyError as error:
            expected = f"a count of band {error} that the logic did not take"
        case.check(band == expected, f"{label}: band search on counts {counts} at N={n} kept band {band}, "
                                     f"the model keeps {expected}")
    return searches


def trim_windows(history):
    """Count and preset code of each trim window, the count read in the first cycle after CNT_EN falls."""
    return [(entry["count"], before["vpre"]) for before, entry in zip(history, history[1:])
            if entry["state"] == STATES["TRIM"] and before["cnt_en"] and not entry["cnt_en"] and not entry["cnt_clr"]]


def trim_code(n, low, high, target=154):
    """ICP code from the counts at the two trim codes, rounded half up and held to 1 to 31."""
    if high <= low:
        return 31
    return max(1, min(31, (2 * target * n + 4 * (high - low)) // (8 * (high - low))))


def trim_presets(searched):
    """Codes of the two trim windows: 4 below and 4 above the searched preset, moved together into 0 to 31."""
    low = min(max(searched - 4, 0), 23)
    return low, low + 8


def check_trim_windows(closed, case, label, history, n):
    """The last two trim windows at the searched preset -4 and +4 codes, and the ICP code from their counts."""
    windows = trim_windows(history)
    if not case.check(len(windows) >= 2, f"{label}: trim windows not seen"):
        return None
    (low, low_code), (high, high_code) = windows[-2:]
    pins = closed.pins()
    # TRACK and LOCKED hold the searched preset on VPRE, switched off
    searched = pins["vpre"]
    case.check((low_code, high_code) == trim_presets(searched),
               f"{label}: trim windows at presets {low_code} and {high_code}, searched preset {searched}, "
               f"expected {trim_presets(searched)}")
    expected = trim_code(n, low, high)
    if case.log:
        case.log.info("%s: trim counts %d and %d at presets %d and %d, ICP code %d", label, low, high, low_code,
                      high_code, pins["icp"])
    case.check(pins["icp"] == expected,
               f"{label}: ICP code {pins['icp']} from counts {[low, high]}, expected {expected}")
    return windows[-2:]


async def expect_lock(closed, case, label, limit_cycles, limit_us=None, check_beta=True, check_trim=True,
                      check_search=True):
    """Run to LOCK and check the hand-over to injection and the loop in lock; returns the time taken in us."""
    start = closed.cycle
    # a relock from lock starts once LOCK has fallen
    fallen = await closed.run_until(lambda levels: levels["lock"] == 0, 20)
    if not case.check(fallen is not None, f"{label}: LOCK did not fall"):
        return None
    waited = await closed.run_until(lambda levels: levels["lock"] == 1, limit_cycles)
    if waited is not None:
        waited += fallen
    if not case.check(waited is not None, f"{label}: no lock within {limit_cycles} cycles"):
        return None
    taken = closed.microseconds(waited)
    if limit_us is not None:
        case.check(taken <= limit_us, f"{label}: lock took {taken:.2f} us, limit {limit_us} us")

    # aligned start with the pump off, then a lead under a quarter of the line period
    n = 6 if closed.history[-1]["n6"] else 8
    f_ref = closed.analog.f_ref
    aligned, injected = first_injection(closed.history[start:])
    if case.check(aligned is not None, f"{label}: no start of injection seen"):
        case.check(aligned["pd_en"] == 0, f"{label}: pump on at the first injection")
        case.check(injected["pd_en"] == 1, f"{label}: pump still off at the second injection")
        quarter = 0.25 / (n * f_ref)
        error = injected["error"]
        case.figures["first_lead_max_ps"] = round(max(case.figures.get("first_lead_max_ps", 0.0), -error * 1e12), 1)
        case.check(-quarter < error < 0, f"{label}: first injected error {error * 1e12:.1f} ps is not a lead "
                                         f"under T/4 ({quarter * 1e12:.0f} ps)")

    # band search as the model makes it, then the trim windows and the ICP code from their counts
    if check_search:
        check_band_searches(case, label, closed.history[start:])
    if check_trim:
        check_trim_windows(closed, case, label, closed.history[start:], n)

    # the loop in lock
    await closed.tick(40)
    last = closed.history[-1]
    params = closed.analog.params
    f_line = loop.line_frequency(params, last["band"], last["vctrl"])
    case.check(abs(f_line / (n * f_ref) - 1) < FREQUENCY_TOLERANCE,
               f"{label}: line at {f_line / 1e6:.2f} MHz in lock, target {n * f_ref / 1e6:.2f} MHz")
    case.check(all(entry["lock"] for entry in closed.history[-40:]), f"{label}: LOCK fell within 40 cycles")
    if check_beta:
        beta = loop.loop_gain(loop.kvco(params, last["band"], last["vctrl"]), last["icp"] * params.icp_lsb,
                              params.c_loop, n, f_ref)
        case.check(BETA_RANGE[0] <= beta <= BETA_RANGE[1],
                   f"{label}: loop gain {beta:.3f} after trim (ICP code {last['icp']}) outside {BETA_RANGE}")
    moved = [fault for fault in closed.edge_faults if fault[0] >= start]
    case.check(not moved, f"{label}: INJ_EN or PD_EN moved on REFCLK's rising edge {moved[:3]}")
    return taken


async def expect_failure(closed, case, label, limit_cycles):
    waited = await closed.run_until(lambda levels: levels["state"] == STATES["FAILED"] or levels["lock"],
                                    limit_cycles)
    if not case.check(waited is not None and closed.state() == STATES["FAILED"],
                      f"{label}: no CAL_FAIL within {limit_cycles} cycles (LOCK {closed.pins()['lock']})"):
        return False
    await closed.tick(50)
    tail = closed.history[-50:]
    case.check(all(entry["cal_fail"] for entry in tail), f"{label}: CAL_FAIL not held")
    case.check(not any(entry["inj_en"] or entry["pd_en"] for entry in tail), f"{label}: injection or pump on")
    case.check(all(entry["vpre_en"] for entry in tail), f"{label}: preset off")
    case.check(not any(entry["lock"] for entry in tail), f"{label}: LOCK with CAL_FAIL")
    status = await closed.read(ADDR_STATUS)
    case.check(status & 0x04 and status >> 4 == STATES["FAILED"], f"{label}: status 0x{status:02x}")
    return True


def record_lags(closed, case):
    """Stalls and the largest lag at injection over the whole case, for the model bench's lag limit."""
    case.figures["stalls"] = closed.analog.stalls
    case.figures["largest_lag_ps"] = round(closed.analog.largest_lag * 1e12, 2)


def force_flags(closed, flags, lead=True):
    """Flag the next cycles at the RTL's LEAD or LAG input, leaving the model's loop alone."""
    if lead:
        closed.forced_lead = flags
    else:
        closed.forced_lag = flags


@cocotb.test()
async def lock_n8(dut):
    closed, case = setup(dut, "lock_n8")
    await closed.start()
    taken = await expect_lock(closed, case, "N=8 from reset", 1500, LOCK_LIMIT_US)
    if taken is not None:
        case.figures["lock_us"] = round(taken, 3)
    case.check(closed.pins()["n6"] == 0, "N6 set at N=8")

    await closed.tick(200)
    case.check(all(entry["lock"] for entry in closed.history[-200:]), "LOCK fell in 200 cycles of lock")
    status = await closed.read(ADDR_STATUS)
    case.check(status == (STATES["LOCKED"] << 4 | 0x01), f"status 0x{status:02x} in lock")
    record_lags(closed, case)
    save_record(case)


@cocotb.test()
async def lock_n6(dut):
    closed, case = setup(dut, "lock_n6")
    await closed.start(DEFAULT | MODE_N6)
    await expect_lock(closed, case, "N=6 from reset", 1500, LOCK_LIMIT_US)
    case.check(closed.pins()["n6"] == 1, "N6 low at N=6")
    save_record(case)


@cocotb.test()
async def bypass(dut):
    closed, case = setup(dut, "bypass")
    await closed.start()
    await expect_lock(closed, case, "before bypass", 1500)
    searched = closed.pins()["vpre"]

    async def visit(cycles, loss_before, label):
        band = closed.pins()["band"]
        await closed.write(ADDR_CONTROL, DEFAULT | BYPASS)
        for index in range(cycles):
            # in bypass FB is REF through three inversions, so the PFD flags every cycle
            closed.forced_lead = int(index % 2 == 0)
            closed.forced_lag = int(index % 2 == 1)
            await closed.tick()
        visited = closed.history[-cycles + 1:]
        case.check(all(entry["bypass"] and entry["state"] == STATES["BYPASS"] for entry in visited),
                   f"{label}: BYPASS not held")
        case.check(all(entry["vpre_en"] for entry in visited), f"{label}: VPRE_EN fell")
        case.check(all(entry["band"] == band for entry in closed.history[-cycles - 1:]), f"{label}: band moved")
        case.check(all(entry["vpre"] == searched for entry in visited),
                   f"{label}: preset not held at the last searched code {searched}")
        case.check(not any(entry["inj_en"] or entry["pd_en"] or entry["lock"] for entry in visited),
                   f"{label}: injection, pump or LOCK on")
        case.check(not any(entry["cal_fail"] for entry in visited), f"{label}: CAL_FAIL set")
        status = await closed.read(ADDR_STATUS)
        case.check(status & 0x06 == (0x02 if loss_before else 0), f"{label}: status 0x{status:02x}, "
                                                                   f"sticky loss was {loss_before}")
        closed.forced_lead = closed.forced_lag = 0
        await closed.write(ADDR_CONTROL, DEFAULT)
        await expect_lock(closed, case, f"{label}, after leaving", 1000, RELOCK_LIMIT_US)
        case.check(closed.pins()["n6"] == 0, f"{label}: N6 set after leaving")

    await visit(100, False, "bypass from lock")

    # from the middle of a search, with the sticky loss set, which must stay
    searched = closed.pins()["vpre"]
    force_flags(closed, 4)
    waited = await closed.run_until(lambda levels: levels["state"] == STATES["PRESET"], 100)
    if case.check(waited is not None, "no preset search after the loss"):
        await closed.tick(10)
        await visit(30, True, "bypass during the preset search")
    save_record(case)


@cocotb.test()
async def mode_change(dut):
    closed, case = setup(dut, "mode_change")
    await closed.start()
    await expect_lock(closed, case, "N=8 from reset", 1500)

    start = closed.cycle
    await closed.write(ADDR_CONTROL, DEFAULT | MODE_N6)
    taken = await expect_lock(closed, case, "relock N=8 to N=6", 1000, RELOCK_LIMIT_US)
    if taken is not None:
        case.figures["relock_us"] = round(taken + closed.microseconds(1), 3)
    changes = [index for index in range(start + 1, len(closed.history))
               if closed.history[index]["n6"] != closed.history[index - 1]["n6"]]
    case.check(len(changes) == 1, f"N6 changed {len(changes)} times")
    case.check(all(not closed.history[index]["inj_en"] and not closed.history[index - 1]["inj_en"]
                   for index in changes), "N6 changed while injecting")

    await closed.write(ADDR_CONTROL, DEFAULT)
    await expect_lock(closed, case, "relock N=6 to N=8", 1000, RELOCK_LIMIT_US)
    case.check(closed.pins()["n6"] == 0, "N6 set after the return to N=8")
    record_lags(closed, case)
    save_record(case)


@cocotb.test()
async def loss_relock(dut):
    closed, case = setup(dut, "loss_relock")
    await closed.start()
    await expect_lock(closed, case, "N=8 from reset", 1500)

    # three flagged cycles are tolerated
    force_flags(closed, 3)
    await closed.tick(40)
    case.check(all(entry["lock"] for entry in closed.history[-40:]), "LOCK fell after three flags")
    status = await closed.read(ADDR_STATUS)
    case.check(status & 0x02 == 0, "sticky loss set after three flags")

    # four are not, and auto-relock runs the search again
    force_flags(closed, 4, lead=False)
    await closed.tick(8)
    recent = closed.history[-8:]
    case.check(not closed.pins()["lock"], "LOCK held after four flags")
    case.check(any(entry["state"] == STATES["BAND"] for entry in recent), "no band search after the loss")
    status = await closed.read(ADDR_STATUS)
    case.check(status & 0x02, "sticky loss not set after four flags")
    await expect_lock(closed, case, "auto-relock", 1000, RELOCK_LIMIT_US)
    status = await closed.read(ADDR_STATUS)
    case.check(status & 0x03 == 0x03, f"status 0x{status:02x} after relock, expected lock and loss")
    await closed.write(ADDR_STATUS, 0x02)
    status = await closed.read(ADDR_STATUS)
    case.check(status & 0x03 == 0x01, f"status 0x{status:02x} after clearing the loss")

    # without auto-relock the loop keeps injecting and locks again in place
    await closed.write(ADDR_CONTROL, ENABLE)
    force_flags(closed, 4)
    start = closed.cycle
    await closed.tick(8)
    case.check(not closed.pins()["lock"], "LOCK held after four flags, auto-relock off")
    waited = await closed.run_until(lambda levels: levels["lock"] == 1, 100)
    case.check(waited is not None, "no lock in place within 100 cycles, auto-relock off")
    since = closed.history[start:]
    case.check(all(entry["inj_en"] for entry in since), "injection stopped, auto-relock off")
    case.check(not any(entry["state"] == STATES["BAND"] for entry in since), "search ran, auto-relock off")
    status = await closed.read(ADDR_STATUS)
    case.check(status & 0x02, "sticky loss not set, auto-relock off")

    # a reference step of 3 % is a real loss, and the search finds the new rate
    await closed.write(ADDR_CONTROL, DEFAULT)
    await closed.write(ADDR_STATUS, 0x02)
    closed.set_reference(103e6)
    waited = await closed.run_until(lambda levels: not levels["lock"], 50)
    case.check(waited is not None, "reference step of 3 % left LOCK high")
    await expect_lock(closed, case, "relock after the reference step", 1000, RELOCK_LIMIT_US)
    save_record(case)


@cocotb.test()
async def registers(dut):
    closed, case = setup(dut, "registers")
    await closed.start()

    # reset values
    expected = {ADDR_CONTROL: 0x09, ADDR_BAND: 8, ADDR_ICP: 15, ADDR_PRESET: 16, ADDR_COUNT: 0, ADDR_COUNT_HIGH: 0,
                ADDR_TRIM: 154, ADDR_SETTLE: 75, 15: 0}
    for addr, value in expected.items():
        read = await closed.read(addr)
        case.check(read == value, f"address {addr} reads 0x{read:02x} after reset, expected 0x{value:02x}")
    status = await closed.read(ADDR_STATUS)
    case.check(status == STATES["SETTLE"] << 4, f"status 0x{status:02x} during the bias settle")

    # write and read back
    for addr, value in ((ADDR_TRIM, 0x5a), (ADDR_TRIM, 154)):
        await closed.write(addr, value)
        read = await closed.read(addr)
        case.check(read == value, f"address {addr} reads 0x{read:02x} after writing 0x{value:02x}")
    await closed.write(ADDR_COUNT, 0xff)
    read = await closed.read(ADDR_COUNT)
    case.check(read == 0, f"count register took a write (0x{read:02x})")

    # settle time and mode written during the settle take effect at its end
    await closed.write(ADDR_SETTLE, 50)
    await closed.write(ADDR_CONTROL, DEFAULT | MODE_N6)
    waited = await closed.run_until(lambda levels: levels["state"] != STATES["SETTLE"], 400)
    settle_end = closed.cycle
    case.check(waited is not None and settle_end == 302,
               f"bias settle ended at cycle {settle_end}, expected 302 (75 x 4 cycles after entry)")
    during = [entry for entry in closed.history if entry["state"] == STATES["SETTLE"]]
    case.check(not any(entry["n6"] for entry in during), "N6 changed during the bias settle")
    await closed.tick(2)
    case.check(closed.pins()["n6"] == 1, "N6 not set after the bias settle")

    # N=8 written during the band search lets it finish, then runs it again
    await closed.write(ADDR_CONTROL, DEFAULT)
    await closed.run_until(lambda levels: levels["state"] != STATES["BAND"], 200)
    case.check(closed.cycle == settle_end + 104, f"band search ended at cycle {closed.cycle}, expected two searches "
                                                 f"of 52 cycles from {settle_end}")
    case.check(closed.pins()["n6"] == 0, "N6 still set after the second band search")

    # N=6 written during the preset search sends the sequence back to the band search when it ends
    await closed.run_until(lambda levels: levels["state"] == STATES["PRESET"], 200)
    entered = closed.cycle
    await closed.tick(30)
    await closed.write(ADDR_CONTROL, DEFAULT | MODE_N6)
    await closed.run_until(lambda levels: levels["state"] != STATES["PRESET"], 200)
    after = closed.state()
    case.check(closed.cycle - entered >= 100, f"preset search cut to {closed.cycle - entered} cycles by the mode "
                                              f"write, expected five windows of 21")
    case.check(after == STATES["BAND"], f"state {after} after the preset search, expected the band search")
    await expect_lock(closed, case, "lock after N=6 written mid-search", 1000)
    case.check(closed.pins()["n6"] == 1, "N6 low after N=6 was written mid-search")
    await closed.write(ADDR_CONTROL, DEFAULT)
    await expect_lock(closed, case, "relock at N=8", 1000)

    # last count from the final window of the trim
    windows = [entry for entry in closed.history if entry["state"] == STATES["TRIM"] and not entry["cnt_en"]
               and not entry["cnt_clr"]]
    low = await closed.read(ADDR_COUNT)
    high = await closed.read(ADDR_COUNT_HIGH)
    if case.check(windows, "no trim window seen"):
        case.check(high << 8 | low == windows[-1]["count"],
                   f"last count {high << 8 | low}, window counted {windows[-1]['count']}")

    # codes in use read back
    pins = closed.pins()
    for addr, name in ((ADDR_BAND, "band"), (ADDR_ICP, "icp"), (ADDR_PRESET, "vpre")):
        read = await closed.read(addr)
        case.check(read == pins[name], f"address {addr} reads {read}, {name} is {pins[name]}")

    # overrides: ICP at once in lock, band and preset at the next search
    searched_band = closed.pins()["band"]
    await closed.write(ADDR_ICP, 12)
    await closed.write(ADDR_BAND, searched_band - 1)
    await closed.write(ADDR_PRESET, 22)
    await closed.write(ADDR_CONTROL, DEFAULT | ICP_OVERRIDE | BAND_OVERRIDE | PRESET_OVERRIDE)
    await closed.tick(2)
    case.check(closed.pins()["icp"] == 12, f"ICP code {closed.pins()['icp']} with the override set in lock")
    await closed.tick(20)
    pins = closed.pins()
    case.check(pins["band"] == searched_band and pins["vpre_en"] == 0, "band or preset moved in lock when their "
                                                                       "overrides were set")
    force_flags(closed, 4)
    start = closed.cycle
    await expect_lock(closed, case, "lock with every override", 1000, check_trim=False, check_search=False)
    since = closed.history[start:]
    case.check(all(entry["band"] == searched_band - 1 for entry in since
                   if entry["state"] in (STATES["PRESET"], STATES["TRIM"], STATES["TRACK"])),
               "band override not used by the search")
    case.check(sum(entry["state"] == STATES["PRESET"] for entry in since) == 1, "preset search ran with its override")
    case.check(all(entry["vpre"] == 22 for entry in since if entry["state"] == STATES["TRACK"]),
               "preset override not restored before injection")
    case.check(closed.pins()["icp"] == 12, "ICP override not used after the search")
    await closed.write(ADDR_CONTROL, DEFAULT)

    # the next cold start uses the settle time written earlier
    await closed.write(ADDR_CONTROL, 0)
    await closed.tick(3)
    case.check(closed.pins()["pd"] == 1, "PD low with enable cleared")
    await closed.write(ADDR_CONTROL, DEFAULT)
    start = closed.cycle
    await closed.run_until(lambda levels: levels["state"] == STATES["SETTLE"], 5)
    entered = closed.cycle
    await closed.run_until(lambda levels: levels["state"] != STATES["SETTLE"], 400)
    case.check(closed.cycle - entered == 201, f"bias settle of {closed.cycle - entered} cycles after writing 50, "
                                              f"expected 201")
    case.check(entered - start <= 2, "settle did not start after enable")
    save_record(case)


@cocotb.test()
async def reference_60mhz_n6(dut):
    closed, case = setup(dut, "reference_60mhz_n6", f_ref=60e6)
    await closed.start(DEFAULT | MODE_N6)
    if await expect_failure(closed, case, "60 MHz at N=6", 1500):
        pins = closed.pins()
        case.check(pins["band"] == 0 and pins["vpre"] == 0, f"CAL_FAIL at band {pins['band']}, preset {pins['vpre']}")

        # bypass keeps CAL_FAIL, and leaving it runs the search again
        await closed.write(ADDR_CONTROL, DEFAULT | MODE_N6 | BYPASS)
        await closed.tick(30)
        case.check(all(entry["cal_fail"] and entry["vpre_en"] for entry in closed.history[-30:]),
                   "CAL_FAIL or VPRE_EN dropped in bypass")
        await closed.write(ADDR_CONTROL, DEFAULT | MODE_N6)
        await expect_failure(closed, case, "60 MHz at N=6 after bypass", 1000)

        # a mode change leaves CAL_FAIL for a new search
        await closed.write(ADDR_CONTROL, DEFAULT)
        await expect_lock(closed, case, "60 MHz at N=8 after CAL_FAIL", 1000, check_beta=False)
        case.check(not closed.pins()["cal_fail"], "CAL_FAIL kept after a search that locked")
    save_record(case)


@cocotb.test()
async def reference_60mhz_n8(dut):
    closed, case = setup(dut, "reference_60mhz_n8", f_ref=60e6)
    await closed.start()
    # the trim assumes a 100 MHz reference, so the loop gain here is about 0.06
    await expect_lock(closed, case, "60 MHz at N=8", 1500, check_beta=False)
    case.check(not closed.pins()["cal_fail"], "CAL_FAIL at 60 MHz, N=8")
    save_record(case)


@cocotb.test()
async def end_bands(dut):
    params = nominal()
    presets = params.preset_volts
    bottom = loop.line_frequency(params, 0, presets[0])
    top = loop.line_frequency(params, 15, presets[-1])
    closed = None
    case = Case("end_bands", dut._log)
    for label, target, reachable, band in (("1 % above the bottom", bottom * 1.01, True, 0),
                                           ("1 % below the top", top * 0.99, True, 15),
                                           ("1 % below the bottom", bottom * 0.99, False, 0),
                                           ("1 % above the top", top * 1.01, False, 15)):
        closed = Closed(dut, loop.Analog(params, f_ref=target / 8))
        await closed.start()
        label = f"{label} ({target / 1e6:.1f} MHz)"
        if reachable:
            await expect_lock(closed, case, label, 1500, check_beta=False)
        else:
            await expect_failure(closed, case, label, 1500)
        pins = closed.pins()
        case.check(pins["band"] == band, f"{label}: band {pins['band']}, expected {band}")
    save_record(case)


@cocotb.test()
async def injection_phase(dut):
    case = Case("injection_phase", dut._log)
    for eighth in range(8):
        closed, _ = setup(dut, "injection_phase", start_phase=eighth / 8)
        await closed.start()
        await expect_lock(closed, case, f"start phase {eighth}/8", 1500, LOCK_LIMIT_US)
    save_record(case)


def with_gain(params, kvco):
    """The same bands with the line's gain set to kvco at 800 MHz, in proportion elsewhere."""
    slope = kvco / 800e6
    tuning = {}
    for band, (volts, hertz) in params.tuning.items():
        middle = loop.line_frequency(params, band, 0.9)
        tuning[band] = (volts, tuple(middle * (1 + slope * (v - 0.9)) for v in volts))
    return replace(params, tuning=tuning)


@cocotb.test()
async def preset_step(dut):
    case = Case("preset_step", dut._log)
    for kvco in (250e6, 450e6):
        params = with_gain(nominal(), kvco)
        presets = params.preset_volts
        band = 10
        code = next(code for code in range(31) if loop.line_frequency(params, band, presets[code + 1]) > 800e6)
        low = loop.line_frequency(params, band, presets[code])
        high = loop.line_frequency(params, band, presets[code + 1])
        for point in range(10):
            target = low + (point + 0.5) / 10 * (high - low)
            closed = Closed(dut, loop.Analog(params, f_ref=target / 8))
            await closed.start()
            await expect_lock(closed, case, f"KVCO {kvco / 1e6:.0f} MHz/V, target {target / 1e6:.2f} MHz", 1500,
                              LOCK_LIMIT_US)
    save_record(case)


@cocotb.test()
async def trim_range(dut):
    case = Case("trim_range", dut._log)
    for kvco, control in ((5e6, DEFAULT), (30e6, DEFAULT), (120e6, DEFAULT | MODE_N6), (900e6, DEFAULT),
                          (1500e6, DEFAULT | MODE_N6)):
        closed = Closed(dut, loop.Analog(with_gain(nominal(), kvco)))
        await closed.start(control)
        label = f"KVCO {kvco / 1e6:.0f} MHz/V"
        waited = await closed.run_until(lambda levels: levels["state"] in (STATES["TRACK"], STATES["FAILED"]), 1000)
        if not case.check(waited is not None and closed.state() == STATES["TRACK"], f"{label}: no injection"):
            continue
        windows = trim_windows(closed.history)
        if case.check(len(windows) == 2, f"{label}: {len(windows)} trim windows"):
            check_trim_windows(closed, case, label, closed.history, 6 if control & MODE_N6 else 8)
            dut._log.info("%s: counts and codes %s, ICP code %d", label, windows, closed.pins()["icp"])
    save_record(case)


def with_square_law(params, threshold=0.75, curvature=0.7, step=1.15, middle=750e6):
    """Bands 15 % apart whose gain grows with VCTRL above threshold, as a control device's square law makes it.

    Band 9 runs at middle at 0.9 V. The chosen bands then lock near 1.08 V, where the gain is about 1.7 times
    its mean between presets 6 and 25.
    """
    volts = tuple(round(0.45 + 0.025 * step_index, 3) for step_index in range(37))
    tuning = {}
    for band in range(16):
        scale = middle * step ** (band - 9)
        tuning[band] = (volts, tuple(scale * (1 + 0.02 * (v - 0.9) + curvature * (max(v - threshold, 0.0) ** 2 -
                                                                                (0.9 - threshold) ** 2))
                                     for v in volts))
    return replace(params, tuning=tuning)


def fixed_preset_beta(params, band, vctrl, n):
    """Loop gain at vctrl after the former trim, which counted 16 cycles at presets 6 and 25 against T = 183."""
    low, high = (int(loop.line_frequency(params, band, params.preset_volts[code]) * 16 / params.f_ref)
                 for code in (6, 25))
    code = trim_code(n, low, high, 183)
    return loop.loop_gain(loop.kvco(params, band, vctrl), code * params.icp_lsb, params.c_loop, n, params.f_ref)


@cocotb.test()
async def trim_local_slope(dut):
    case = Case("trim_local_slope", dut._log)
    # the third table locks at preset 29, so the trim codes are held at 23 and 31
    for name, params, control in (("", with_square_law(nominal()), DEFAULT),
                                  ("", with_square_law(nominal()), DEFAULT | MODE_N6),
                                  (" near the top preset", with_square_law(nominal(), step=1.2, middle=712e6),
                                   DEFAULT)):
        n = 6 if control & MODE_N6 else 8
        label = f"square-law gain{name}, N={n}"
        closed = Closed(dut, loop.Analog(params))
        await closed.start(control)
        if await expect_lock(closed, case, label, 1500, LOCK_LIMIT_US) is None:
            continue
        last = closed.history[-1]
        beta = loop.loop_gain(loop.kvco(params, last["band"], last["vctrl"]), last["icp"] * params.icp_lsb,
                              params.c_loop, n, params.f_ref)
        case.check(abs(beta / loop.BETA_TARGET - 1) < 0.15,
                   f"{label}: loop gain {beta:.3f} after trim, more than 15 % from {loop.BETA_TARGET}")
        former = fixed_preset_beta(params, last["band"], last["vctrl"], n)
        if name:
            case.check(last["vpre"] > 27, f"{label}: searched preset {last['vpre']}, expected 28 or above")
        else:
            case.check(not BETA_RANGE[0] <= former <= BETA_RANGE[1],
                       f"{label}: the former trim between presets 6 and 25 gives {former:.3f}, inside {BETA_RANGE}, "
                       f"so this table does not tell the two trims apart")
            case.figures[f"local_slope_beta_n{n}"] = round(beta, 4)
        dut._log.info("%s: band %d, preset %d, VCTRL %.3f V, ICP code %d, beta %.3f (former trim %.3f)", label,
                      last["band"], last["vpre"], last["vctrl"], last["icp"], beta, former)
    save_record(case)


def with_gap(params, below, above, kvco=None):
    """Bands up to 10 scaled by below and from 11 by above, optionally with a flat gain of kvco."""
    tuning = {}
    for band, (volts, hertz) in params.tuning.items():
        scale = below if band <= 10 else above
        middle = loop.line_frequency(params, band, 0.9) * scale
        if kvco is None:
            tuning[band] = (volts, tuple(f * scale for f in hertz))
        else:
            tuning[band] = (volts, tuple(middle * (1 + kvco / 800e6 * (v - 0.9)) for v in volts))
    return replace(params, tuning=tuning)


@cocotb.test()
async def band_gap(dut):
    case = Case("band_gap", dut._log)

    # 800 MHz between band 10 at code 31 and band 11 at code 0, reached from below
    closed = Closed(dut, loop.Analog(with_gap(nominal(), 0.9, 1.16)))
    await closed.start()
    label = "gap reached from band 10"
    await expect_lock(closed, case, label, 1500)
    pins = closed.pins()
    case.check(pins["band"] == 11 and pins["vpre"] == 0,
               f"{label}: band {pins['band']} at preset {pins['vpre']}, expected the faster side, 11 at 0")

    # the same from above, with bands too flat to lock
    closed = Closed(dut, loop.Analog(with_gap(nominal(), 1.02, 1.01, kvco=20e6)))
    await closed.start()
    label = "gap reached from band 11"
    waited = await closed.run_until(lambda levels: levels["state"] in (STATES["TRACK"], STATES["FAILED"]), 1000)
    if case.check(waited is not None and closed.state() == STATES["TRACK"], f"{label}: no injection"):
        pins = closed.pins()
        case.check(pins["band"] == 11 and pins["vpre"] == 0,
                   f"{label}: band {pins['band']} at preset {pins['vpre']}, expected the faster side, 11 at 0")
        await closed.tick(3)
        aligned, injected = first_injection(closed.history)
        case.check(injected is not None and injected["error"] < 0, f"{label}: first injection not a lead")
    save_record(case)


def with_step(params, step, band=11):
    """Bands a ratio step apart at every control, each shaped as the given band of params."""
    volts, hertz = params.tuning[band]
    tuning = {code: (volts, tuple(f * step ** (code - band) for f in hertz)) for code in range(16)}
    return replace(params, tuning=tuning)


@cocotb.test()
async def band_nearest(dut):
    case = Case("band_nearest", dut._log)
    # A band 4 % fast lies past the former 3 % limit but nearer than the band below it, 5.5 % slow when bands
    # are 10 % apart. A band 4 % slow is nearer than one 7.7 % fast when bands are 12 % apart.
    for step, band, offset, control, expected in ((1.10, 11, -0.04, DEFAULT, 11),
                                                  (1.10, 7, -0.04, DEFAULT | MODE_N6, 7),
                                                  (1.12, 10, +0.04, DEFAULT, 10)):
        params = with_step(nominal(), step)
        n = 6 if control & MODE_N6 else 8
        middle = loop.line_frequency(params, band, params.preset_volts[16])
        target = middle * (1 + offset)
        label = f"bands {(step - 1) * 100:.0f} % apart, N={n}, target {offset * 100:+.0f} % from band {band}"
        closed = Closed(dut, loop.Analog(params, f_ref=target / n))
        await closed.start(control)
        if await expect_lock(closed, case, label, 1500, LOCK_LIMIT_US) is None:
            continue
        searches = band_searches(closed.history)
        kept = searches[-1][2] if searches else None
        case.check(kept == expected, f"{label}: band search kept band {kept}, expected {expected}")
        pins = closed.pins()
        case.check(pins["band"] == expected, f"{label}: locked in band {pins['band']}, expected {expected}")
        dut._log.info("%s: band %d, preset %d, VCTRL %.3f V", label, pins["band"], pins["vpre"],
                      closed.history[-1]["vctrl"])
    save_record(case)


@cocotb.test()
async def end_band_presets(dut):
    case = Case("end_band_presets", dut._log)
    for name, params in (("nominal", nominal()), ("ss", loop.load_params(SLOW_TABLE))):
        presets = params.preset_volts
        rate = lambda band, volts: loop.line_frequency(params, band, volts)  # noqa: E731
        top, bottom = rate(15, presets[-1]), rate(0, presets[0])
        # inside an end band but beyond its presets, and just outside the band set at the presets' ends
        inside_top = (rate(15, loop.VCTRL_MIN) + rate(15, presets[0])) / 2
        inside_bottom = (rate(0, presets[-1]) + rate(0, loop.VCTRL_MAX)) / 2
        for label, target, band, preset in (("band 15 below its lowest preset", inside_top, None, None),
                                            ("band 0 above its highest preset", inside_bottom, None, None),
                                            ("1 % above band 15 at preset 31", top * 1.01, 15, 31),
                                            ("1 % below band 0 at preset 0", bottom * 0.99, 0, 0)):
            label = f"{name} table, {label} ({target / 1e6:.1f} MHz)"
            closed = Closed(dut, loop.Analog(params, f_ref=target / 8))
            await closed.start()
            if band is None:
                if await expect_lock(closed, case, label, 1500, check_beta=False) is not None:
                    pins = closed.pins()
                    dut._log.info("%s: locked in band %d, preset %d, VCTRL %.3f V", label, pins["band"], pins["vpre"],
                                  closed.history[-1]["vctrl"])
                continue
            await expect_failure(closed, case, label, 1500)
            pins = closed.pins()
            case.check((pins["band"], pins["vpre"]) == (band, preset),
                       f"{label}: CAL_FAIL at band {pins['band']} and preset {pins['vpre']}, "
                       f"expected {band} and {preset}")
    save_record(case)
