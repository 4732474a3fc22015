import heapq
import json
import os

import cocotb
import numpy as np
from cocotb.simtime import get_sim_time
from cocotb.triggers import Event, ReadOnly, RisingEdge, Timer

from expect import WINDOW, CaseError, check, thermometer
from model.loop import Loop
from model.quad import Quad

PRESETS = {0: None, 1: "lo", 2: "mid", 3: "hi"}
LOCK_LIMIT_S = 3e-6

# the comparator and the monitor settle this long after the reference edge that clocks them
OUTPUT_DELAY_PS = 50
APB_DELAY_PS = 100

CONTROL, DIVIDER, STATUS, BAND, PUMP, TRIM, FORCE = 0x00, 0x04, 0x08, 0x0C, 0x10, 0x14, 0x18
TRACK, HOLD, BYPASS = 0, 1, 2
STATES = ["bias", "centre", "search", "neighbour", "far", "park", "acquire", "calibrate", "ready",
          "relock", "failed"]
SEARCH, NEIGHBOUR, FAR = (STATES.index(name) for name in ("search", "neighbour", "far"))


def known(signal, name):
    value = signal.value
    if not value.is_resolvable:
        raise CaseError(f"{name} is unknown: {value}")
    return int(value)


class Harness:
    """the rtl's codes drive model.loop.Loop and model.quad.Quad once a reference cycle; their fb
    edges, monitor flags and comparator decisions go back at their own times"""

    def __init__(self, tb, params, m, seed=0, untrimmed_deg=None, offset_mv=None, quadrature=True):
        self.tb = tb
        self.rtl = tb.dut
        self.params = params
        self.m = m
        self.period_ps = round(1e12 / params.f_ref)
        # the integrator's own offset at the corner, no mismatch
        offset = params.cent["offset"] if params.cent is not None else 0.0
        self.loop = Loop(params, m, band=4, code=8, vctrl=params.vpre_mid, seed=seed, cent_offset=offset)
        self.quad = Quad(params, m, seed=seed, untrimmed_deg=untrimmed_deg, offset_mv=offset_mv) if quadrature else None
        self.rng = np.random.default_rng(seed + 7)
        self.scale = None
        self.hooks = []
        self.queue = []
        self.order = 0
        self.history = []
        self.cycle = 0
        self.release_ps = None
        self.lock_ps = None
        self.last_fb = None
        self.now_ps = 0
        self.tick = Event()
        self.failure = None
        self.row = {}
        self.previous = {}
        self.cen_falls = []

    # per reference cycle

    async def _run(self):
        while True:
            await RisingEdge(self.tb.refclk)
            await ReadOnly()
            self.now_ps = round(get_sim_time("ps"))
            try:
                self._cycle(self.now_ps)
            except Exception as error:
                self.failure = error
            event, self.tick = self.tick, Event()
            event.set()
            if self.failure is not None:
                return
            await self._drain(self.now_ps + self.period_ps)

    def _push(self, at_ps, name, value):
        self.order += 1
        heapq.heappush(self.queue, (at_ps, self.order, name, value))

    async def _drain(self, before_ps):
        now = self.now_ps
        while self.queue and self.queue[0][0] < before_ps:
            at, _, name, value = heapq.heappop(self.queue)
            at = max(at, now + 1)
            if at >= before_ps:
                self._push(at, name, value)
                break
            await Timer(at - now, unit="ps")
            now = at
            getattr(self.tb, name).value = value

    def _outputs(self):
        rtl = self.rtl
        names = ("pd", "rst", "rstm", "b", "icp", "m", "presel", "ti", "tq", "swap", "az", "os", "cen_en")
        out = {name: known(getattr(rtl, name), name) for name in names}
        out["di"] = thermometer(out["ti"], "ti")
        check(thermometer(out["tq"], "tq") == 15 - out["di"], f"tq {out['tq']:015b} is not the complement of ti")
        return out

    def _cycle(self, now_ps):
        out = self._outputs()
        loop = self.loop
        loop.pd = bool(out["pd"])
        loop.pfd_reset = bool(out["rst"])
        loop.div_reset = bool(out["rstm"])
        loop.band = out["b"]
        loop.code = out["icp"]
        loop.m = 13 + out["m"]
        loop.preset = PRESETS[out["presel"]]
        loop.cen_en = bool(out["cen_en"])
        if self.scale is not None:
            loop.freq_scale = float(self.scale(self))
        edges = loop.step(now_ps * 1e-12)

        # fb high for 40 % of its period
        for edge in edges:
            period = edge - self.last_fb if self.last_fb is not None else 4e-9
            high = min(max(0.4 * period, 0.3e-9), 2e-9)
            self._push(round(edge * 1e12), "fb", 1)
            self._push(round((edge + high) * 1e12), "fb", 0)
            self.last_fb = edge

        # the comparator decides on this edge from the codes of the two cycles before it; codes that
        # changed within them leave the averagers unsettled, so its decision is taken at random
        controls = (out["di"], out["swap"], out["az"], out["os"])
        self.history = (self.history + [controls])[-3:]
        if self.quad is not None and len(self.history) == 3 and self.history[0] == self.history[1]:
            self.quad.di, self.quad.swap, self.quad.az, self.quad.os = self.history[1]
            decision = self.quad.decide()
        else:
            decision = int(self.rng.integers(2))
        self._push(now_ps + OUTPUT_DELAY_PS, "dec", decision)
        self._push(now_ps + OUTPUT_DELAY_PS, "lo", int(loop.lo))
        self._push(now_ps + OUTPUT_DELAY_PS, "hi", int(loop.hi))

        rtl = self.rtl
        row = dict(out)
        row.update(t_ps=now_ps, cycle=self.cycle, state=known(rtl.seq.state, "state"),
                   lock=known(rtl.lock, "lock"), ready=known(rtl.ready, "ready"),
                   cal_error=known(rtl.cal_error, "cal_error"), trim_error=known(rtl.trim_error, "trim_error"),
                   code=known(rtl.code, "code"), mode_applied=known(rtl.mode_applied, "mode_applied"),
                   vctrl=loop.vctrl, vcen=loop.vcen, lo=loop.lo, hi=loop.hi, phase_error=loop.phase_error,
                   freq_scale=loop.freq_scale, window=self._window_opens())

        # cen_en follows the lock flag one cycle late; only a restart drops both on one edge
        previous = self.row.get("lock", 0)
        check(row["cen_en"] == previous or (not row["cen_en"] and not row["lock"]),
              f"cen_en {row['cen_en']} at cycle {self.cycle} after lock {previous}, now lock {row['lock']}")
        if row["lock"] and self.lock_ps is None and self.release_ps is not None:
            self.lock_ps = now_ps
        if self.row.get("cen_en") and not row["cen_en"]:
            self.cen_falls.append(self.cycle)
        self.previous, self.row = self.row, row
        for hook in list(self.hooks):
            hook(self, row)
        self.cycle += 1

    def _window_opens(self):
        """a band window's first count is taken on the next edge"""
        seq = self.rtl.seq
        return (known(seq.state, "state") in (SEARCH, NEIGHBOUR, FAR)
                and known(seq.timer, "timer") == WINDOW)

    # case steps

    async def start(self, reset_cycles=4):
        cocotb.start_soon(self._run())
        self.tb.rst_n.value = 0
        for _ in range(reset_cycles):
            await self.next_cycle()
        await Timer(OUTPUT_DELAY_PS, unit="ps")
        self.tb.rst_n.value = 1
        self.release_ps = round(get_sim_time("ps"))

        # m is written while the bias settles, ahead of the search
        await self.write(DIVIDER, self.m)
        check(self.row["state"] == 0, "m written after the bias wait")

    async def next_cycle(self):
        if self.failure is None:
            await self.tick.wait()
        if self.failure is not None:
            raise self.failure
        return self.row

    async def cycles(self, count):
        for _ in range(count):
            await self.next_cycle()
        return self.row

    async def until(self, predicate, limit, what):
        for _ in range(limit):
            row = await self.next_cycle()
            if predicate(row):
                return row
        raise CaseError(f"{what} not reached within {limit} reference cycles")

    async def during(self, count, predicate, what):
        for _ in range(count):
            row = await self.next_cycle()
            check(predicate(row), f"{what} broken at cycle {row['cycle']} ({STATES[row['state']]})")
        return self.row

    # register port

    async def _apb(self, address, data=None):
        tb = self.tb
        await self.next_cycle()
        await Timer(APB_DELAY_PS, unit="ps")
        tb.psel.value = 1
        tb.penable.value = 0
        tb.pwrite.value = int(data is not None)
        tb.paddr.value = address
        tb.pwdata.value = 0 if data is None else data
        await RisingEdge(tb.refclk)
        await Timer(APB_DELAY_PS, unit="ps")
        tb.penable.value = 1
        value = known(tb.prdata, "prdata")
        check(known(tb.pready, "pready") == 1, "pready low in the access phase")
        await RisingEdge(tb.refclk)
        await Timer(APB_DELAY_PS, unit="ps")
        tb.psel.value = 0
        tb.penable.value = 0
        tb.pwrite.value = 0
        return value

    async def write(self, address, data):
        await self._apb(address, data)

    async def read(self, address):
        return await self._apb(address)

    # figures

    def lock_time_s(self):
        check(self.lock_ps is not None, "no lock")
        return (self.lock_ps - self.release_ps) * 1e-12

    def settled_error_deg(self, code=None):
        return self.quad.error_deg(self.row["code"] if code is None else code)


def record(name, passed, figures, reason=""):
    path = os.environ.get("QC_RESULTS")
    if not path:
        raise RuntimeError("QC_RESULTS is not set")
    with open(path, "a") as file:
        file.write(json.dumps(dict(case=name, passed=passed, figures=figures, reason=reason)) + "\n")
