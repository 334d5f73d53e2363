import heapq

from cocotb.triggers import Timer
from cocotb.utils import get_sim_time

from sampling_clock.model import Pll
from tests.logic import edges

REF_PERIOD_PS = 22222
HALF_PERIOD_PS = REF_PERIOD_PS // 2
WINDOW_PS = 1000
OUTPUTS = ("band", "trim", "vco_en", "loop_en", "locked", "cal_fail", "reg_rdata")


class Plant:
    """The loop around the DUT: ref from the bench, fb from the model's edges, codes and enables from the DUT.

    The model is advanced one reference period at a time, half a period ahead of the DUT, so that every fb edge
    is known before it is due. Each boundary falls on a falling ref edge, where the DUT's outputs are read. The
    model's clock starts at zero when the plant is made."""

    def __init__(self, dut, params, ref_running=True):
        self.dut = dut
        self.params = params
        self.start_ps = int(get_sim_time("ps"))
        self.pll = Pll(params)
        self.ref_running = ref_running
        self.gaps = []              # (start, end) in ps with no ref edges
        self.vco_dead = False       # holds the model's VCO off whatever vco_en says
        self.fb_dead_with_vco = False   # no fb edges while vco_en is high
        self.fb_drops = []          # (start, end) in ps with the model's fb rises removed
        self.dropped_fb = []        # rises removed
        self.next_ref = self.start_ps + REF_PERIOD_PS
        self.boundary = self.start_ps + HALF_PERIOD_PS
        self.pending = []
        self.sequence = 0
        self.last_fb_rise = None
        self.last_fb_fall = None
        self.ref_edges = []
        self.fb_edges = []
        self.samples = []           # (time, {output: int})
        self.unknown = []           # (time, output, value)

    # REFERENCE
    def stop_ref(self, start_ps, length_ps):
        self.gaps.append((start_ps, start_ps + length_ps))

    def _ref_due(self, time):
        return self.ref_running and not any(start <= time < end for start, end in self.gaps)

    # FEEDBACK GLITCHES
    def glitch_fb(self, rise_ps, width_ps=1000):
        """One extra fb pulse at the DUT's pin. The model's loop does not see it."""
        if rise_ps < self.boundary + REF_PERIOD_PS:
            raise ValueError("a glitch must be placed at least a reference period ahead of the plant")
        self._push(rise_ps, "fb", 1)
        self._push(rise_ps + width_ps, "fb", 0)

    def drop_fb(self, start_ps, length_ps):
        """The model's fb rises between start_ps and start_ps + length_ps do not reach the DUT."""
        if start_ps < self.boundary + REF_PERIOD_PS:
            raise ValueError("a drop must start at least a reference period ahead of the plant")
        self.fb_drops.append((start_ps, start_ps + length_ps))

    # EVENTS
    def _push(self, time, signal, value):
        self.sequence += 1
        entry = [time, self.sequence, signal, value, True]
        heapq.heappush(self.pending, entry)
        return entry

    def _schedule_fb(self, rises, now):
        for index, rise in enumerate(rises):
            # A fall still pending from an earlier estimate must land before this rise
            if self.last_fb_fall is not None and self.last_fb_fall[4] and self.last_fb_fall[0] >= rise - 50:
                self.last_fb_fall[4] = False
                middle = (self.last_fb_rise + rise) // 2
                if now < middle < rise:
                    self._push(middle, "fb", 0)

            previous = self.last_fb_rise
            if index + 1 < len(rises):
                high = (rises[index + 1] - rise) // 2
            elif previous is not None:
                high = (rise - previous) // 2
            else:
                high = HALF_PERIOD_PS
            high = max(100, min(high, HALF_PERIOD_PS))
            self._push(rise, "fb", 1)
            self.last_fb_fall = self._push(rise + high, "fb", 0)
            self.last_fb_rise = rise

    def _step(self):
        """Read the DUT at this boundary and take the model to the next one."""
        now = self.boundary
        values = {}
        for name in OUTPUTS:
            value = getattr(self.dut, name).value
            if not value.is_resolvable:
                self.unknown.append((now, name, str(value)))
                values[name] = None
            else:
                values[name] = int(value)
        self.samples.append((now, values))

        pll = self.pll
        if values["band"] is not None:
            pll.band = values["band"]
        if values["trim"] is not None:
            pll.trim = values["trim"]
        pll.vco_en = bool(values["vco_en"]) and not self.vco_dead
        pll.loop_en = bool(values["loop_en"])

        end = now + REF_PERIOD_PS
        edges = []
        while self.next_ref <= end:
            if self._ref_due(self.next_ref):
                edges.append(self.next_ref)
            self.next_ref += REF_PERIOD_PS
        origin = self.start_ps
        rises = pll.advance((end - origin) * 1e-12, [(edge - origin) * 1e-12 for edge in edges])

        for edge in edges:
            self._push(edge, "ref_clk", 1)
            self._push(edge + HALF_PERIOD_PS, "ref_clk", 0)
        self.ref_edges.extend(edges)
        rises = [max(now + 1, origin + round(rise * 1e12)) for rise in rises]
        if self.fb_dead_with_vco and values["vco_en"]:
            rises = []
        kept = [rise for rise in rises if not any(start <= rise < end for start, end in self.fb_drops)]
        self.dropped_fb += [rise for rise in rises if rise not in kept]
        rises = kept
        self._schedule_fb(rises, now)
        self.fb_edges.extend(rises)
        self.boundary = end

    async def run(self):
        while True:
            self._step()
            while self.pending and self.pending[0][0] < self.boundary:
                time, _, signal, value, live = heapq.heappop(self.pending)
                if not live:
                    continue
                now = int(get_sim_time("ps"))
                if time > now:
                    await Timer(time - now, "ps")
                getattr(self.dut, signal).value = value
            now = int(get_sim_time("ps"))
            if self.boundary > now:
                await Timer(self.boundary - now, "ps")

    # RECORDS
    def series(self, name, start=None, end=None):
        return [(time, values[name]) for time, values in self.samples
                if (start is None or time >= start) and (end is None or time <= end)]

    def first(self, name, value, start=None):
        for time, sample in self.series(name, start):
            if sample == value:
                return time
        return None

    def last(self, name):
        return self.samples[-1][1][name]

    def offsets(self, start, end):
        """Offset in ps of the fb edge nearest each ref edge in [start, end]."""
        return edges.nearest_offsets(self.ref_edges, self.fb_edges, start, end)

    def edge_counts(self, start, end):
        return (edges.count_between(self.ref_edges, start, end),
                edges.count_between(self.fb_edges, start, end))
