"""Reference, DCO, divider and detector, stepped edge by edge around the controller port."""

import math

import numba
import numpy as np

from model import noise as noise_model

REF_FREQUENCY = noise_model.REF_FREQUENCY
REF_PERIOD = 1.0 / REF_FREQUENCY
DIVIDE = 32
IDEAL_PERIOD = REF_PERIOD / DIVIDE

# DCO edge counts after the divider release
FIRST_DIV_EDGE = 16
CLK125_HALF = 8

# Kernel state: anchor time, phase at the anchor (cycles), present period
ANCHOR, PHASE, PERIOD = 0, 1, 2


@numba.njit
def _advance(state, index, times, white, nominal, t_stop):
    """Commit every DCO edge up to t_stop. Returns the index of the last committed edge."""
    while index + 1 < times.shape[0]:
        edge = state[ANCHOR] + (1.0 - state[PHASE]) * state[PERIOD]
        if edge > t_stop:
            break
        index += 1
        times[index] = edge
        state[ANCHOR] = edge
        state[PHASE] = 0.0
        state[PERIOD] = nominal + white[index + 1]
    return index


@numba.njit
def _project(state, index, times, white, nominal, target):
    """Time of edge number target with the present period, committing nothing."""
    if target <= index:
        return times[target]
    edge = state[ANCHOR] + (1.0 - state[PHASE]) * state[PERIOD]
    for later in range(index + 2, target + 1):
        edge += nominal + white[later]
    return edge


@numba.njit
def _edges_until(state, index, times, white, nominal, first, t):
    """Number of edges after edge first with time at most t, projecting past the committed ones."""
    if t <= times[index]:
        low, high = first + 1, index + 1
        while low < high:
            middle = (low + high) // 2
            if times[middle] <= t:
                low = middle + 1
            else:
                high = middle
        return low - 1 - first
    count = index - first
    edge = state[ANCHOR] + (1.0 - state[PHASE]) * state[PERIOD]
    later = index + 1
    while edge <= t and later + 1 < white.shape[0]:
        count += 1
        later += 1
        edge += nominal + white[later]
    return count


class PlantError(Exception):
    pass


def popcount(word):
    return bin(word).count("1")


class Noise:
    """What a run adds: reference time error, DCO period jitter, DCO flicker and the detector offset."""

    def __init__(self, params, seed=1, reference=True, dco=True, flicker=True, offset_s=None):
        self.seed = seed
        self.reference = reference
        self.dco = dco
        self.flicker = flicker and dco
        self.offset_s = params.bbpd["offset_s"] if offset_s is None else offset_s
        self.white_diffusion = noise_model.dco_white_diffusion(params) if dco else 0.0

    @classmethod
    def none(cls, params, offset_s=None):
        return cls(params, reference=False, dco=False, offset_s=offset_s)


class Plant:
    """Closed loop around a controller object. Times are seconds from the start of the run.

    writes holds APB writes as (reference cycle, address, data), one a cycle, each started before that
    cycle's rising edge. start_phase (cycles of the DCO at time zero) and release_counted_edges (edges the divider counts as
    already passed at its release) only serve runs that start in lock. The divider itself has neither.
    reference_shift_s (one value a cycle) moves each reference edge, both rising and falling, by that time.
    tail_drift_hz, when given, maps the time since the controller's tail_fast fell to the DCO's frequency
    offset, as the tail filter settles after a cold start.
    """

    def __init__(self, params, controller, noise, cycles, extra_capacitance_f=0.0, start_phase=0.0,
                 release_counted_edges=0, writes=(), reference_shift_s=None, tail_drift_hz=None):
        self.params = params
        self.controller = controller
        self.noise = noise
        self.cycles = int(cycles)
        self.extra_capacitance_f = extra_capacitance_f
        self.div_delay = params.div["delay_s"]
        self.clk125_delay = params.div["clk125_delay_s"]
        self.offset = noise.offset_s
        self.release_counted = int(release_counted_edges)
        self.writes = {}
        for cycle, address, data in writes:
            if cycle in self.writes:
                raise PlantError(f"two register writes in reference cycle {cycle}")
            self.writes[cycle] = (address, data)

        rng_reference, rng_white, rng_flicker = (np.random.default_rng([noise.seed, stream]) for stream in range(3))
        self.t_ref = (np.arange(1, self.cycles + 1) * REF_PERIOD)
        if noise.reference:
            self.t_ref = self.t_ref + noise_model.reference_time_error(self.cycles, rng_reference)
        if reference_shift_s is not None:
            shift = np.asarray(reference_shift_s, dtype=float)
            if shift.shape != (self.cycles,) or not np.all(np.isfinite(shift)):
                raise PlantError(f"the reference shift must hold {self.cycles} finite values, one a cycle")
            self.t_ref = self.t_ref + shift
        edges = int((self.cycles + 2) * DIVIDE * 1.25) + 64
        self.white = np.zeros(edges + 2)
        if noise.dco and noise.white_diffusion > 0.0:
            self.white[:] = math.sqrt(noise.white_diffusion * IDEAL_PERIOD) * rng_white.standard_normal(edges + 2)
        self.flicker_hz = np.zeros(self.cycles + 1)
        if noise.flicker:
            self.flicker_hz[:] = noise_model.dco_flicker_frequency(self.cycles + 1, params, rng_flicker)

        self.times = np.zeros(edges)
        self.index = 0
        self.state = np.zeros(3)
        self._period_cache = {}

        self.trk_applied = controller.trk
        self.codes = (controller.pvt, controller.acq, self.trk_applied)
        self.tail_drift_hz = tail_drift_hz
        self.tail_fall = None
        self.frequency_offset = self.flicker_hz[0] + self._tail_offset(0.0)
        self.nominal = self._nominal()
        self.state[PERIOD] = self.nominal + self.white[1]
        self.state[PHASE] = start_phase

        self.early = 0
        self.decision = 0
        self.divider_running = False
        self.release_index = None
        self.next_clk125 = CLK125_HALF
        self.releases = []
        self.cycle_log = {name: np.zeros(self.cycles, dtype=np.int64)
                          for name in ("early", "pvt", "acq", "trk", "gear", "state", "locked", "no_band")}
        self.cycle = 0

    def _advance_to(self, t):
        self.index = _advance(self.state, self.index, self.times, self.white, self.nominal, t)
        if self.index + 1 >= self.times.shape[0]:
            raise PlantError(f"the DCO ran past its {self.times.shape[0]} edges of buffer "
                             f"(above {self.times.shape[0] / self.cycles / DIVIDE * 2:.2f} GHz)")

    # Bank tables
    def _nominal(self):
        key = self.codes
        if key not in self._period_cache:
            pvt, acq, trk = key
            self._period_cache[key] = self.params.frequency(pvt, acq, trk, self.extra_capacitance_f)
        frequency = self._period_cache[key] + self.frequency_offset
        return 1.0 / frequency

    def _change_period(self, t):
        """New codes or flicker from time t on, keeping the phase reached in the present period."""
        self._advance_to(t)
        old = self.state[PERIOD]
        self.state[PHASE] += (t - self.state[ANCHOR]) / old
        self.state[ANCHOR] = t
        self.nominal = self._nominal()
        self.state[PERIOD] = self.nominal + self.white[self.index + 1]

    def _apply_codes(self, t):
        codes = (self.controller.pvt, self.controller.acq, self.trk_applied)
        if codes != self.codes:
            self.codes = codes
            self._change_period(t)

    # Divider and detector
    def _edge_time(self, number):
        return _project(self.state, self.index, self.times, self.white, self.nominal, number)

    def _divider_level(self, t):
        """div as it stands at time t, from the count of DCO edges since the release."""
        if not self.divider_running:
            return 0
        count = _edges_until(self.state, self.index, self.times, self.white, self.nominal,
                             self.release_index, t - self.div_delay)
        return int(count >= FIRST_DIV_EDGE and (count - FIRST_DIV_EDGE) % DIVIDE < DIVIDE // 2)

    def _divider_reset(self, t):
        running = bool(self.controller.div_rst_n)
        if running and not self.divider_running:
            self._advance_to(t)
            self.release_index = max(self.index - self.release_counted, 0)
            self.next_clk125 = CLK125_HALF
            self.releases.append([self.release_index, None])
        elif not running and self.divider_running:
            self._advance_to(t)
            self.releases[-1][1] = self.index
        self.divider_running = running

    # Event loop
    def run(self):
        controller = self.controller
        half = REF_PERIOD / 2.0
        rising = True
        while self.cycle < self.cycles:
            t_ref = self.t_ref[self.cycle] if rising else self.t_ref[self.cycle] + half
            t_clk = math.inf
            if self.divider_running:
                edge = self._edge_time(self.release_index + self.next_clk125)
                t_clk = edge + self.clk125_delay

            if t_ref <= t_clk:
                self._advance_to(t_ref)
                if rising:
                    self.decision = self._divider_level(t_ref + self.offset)
                    if self.cycle in self.writes:
                        controller.write(*self.writes[self.cycle])
                    controller.ref_rise(self.early)
                    self._apply_codes(t_ref)
                    self._log()
                else:
                    controller.ref_fall(self.early)
                    self.early = self.decision
                    self._apply_codes(t_ref)
                    self._divider_reset(t_ref)
                    self.cycle += 1
                    offset = self.flicker_hz[self.cycle] + self._tail_offset(t_ref) if self.cycle < self.cycles \
                        else self.frequency_offset
                    if offset != self.frequency_offset:
                        self.frequency_offset = offset
                        self._change_period(t_ref)
                rising = not rising
            else:
                self._advance_to(t_clk)
                if self.next_clk125 % (2 * CLK125_HALF) == 0:
                    self.trk_applied = controller.trk
                    controller.clk125_rise()
                else:
                    controller.clk125_fall(self.early)
                self.next_clk125 += CLK125_HALF
                self._apply_codes(t_clk)
                self._divider_reset(t_clk)

        self._advance_to(self.t_ref[-1] + half)
        if self.releases and self.releases[-1][1] is None:
            self.releases[-1][1] = self.index
        return Run(self)

    def _tail_offset(self, t):
        """Frequency offset of the settling tail at time t, held at its value at the release until then."""
        if self.tail_drift_hz is None:
            return 0.0
        if getattr(self.controller, "tail_fast", 0):
            self.tail_fall = None
            return float(self.tail_drift_hz(0.0))
        if self.tail_fall is None:
            self.tail_fall = t
        return float(self.tail_drift_hz(t - self.tail_fall))

    def _log(self):
        controller = self.controller
        log = self.cycle_log
        cycle = self.cycle
        log["early"][cycle] = self.decision
        log["pvt"][cycle] = controller.pvt
        log["acq"][cycle] = controller.acq
        log["trk"][cycle] = popcount(self.trk_applied)
        for name in ("gear", "state", "locked", "no_band"):
            log[name][cycle] = getattr(controller, name, 0)


class Run:
    """What a plant run leaves: reference and DCO edges, divider releases, codes per cycle."""

    def __init__(self, plant):
        self.t_ref = plant.t_ref
        self.edges = plant.times[1:plant.index + 1]
        self.first_edge = 1
        self.releases = [tuple(pair) for pair in plant.releases]
        self.div_delay = plant.div_delay
        self.offset = plant.offset
        self.log = plant.cycle_log
        self.params = plant.params

    def div_edges(self):
        """Rising div edge times over every divider run."""
        result = []
        for start, end in self.releases:
            numbers = np.arange(start + FIRST_DIV_EDGE, end + 1, DIVIDE)
            result.append(self.edges[numbers - self.first_edge] + self.div_delay)
        return np.concatenate(result) if result else np.zeros(0)

    def phase_error(self):
        """div minus reference time (s) at each reference edge, from the nearest divided edge; nan without one."""
        div = np.concatenate(([-np.inf], self.div_edges(), [np.inf]))
        position = np.searchsorted(div, self.t_ref)
        before, after = div[position - 1], div[position]
        nearest = np.where(self.t_ref - before <= after - self.t_ref, before, after)
        with np.errstate(invalid="ignore"):
            error = nearest - self.t_ref
            error[~(np.abs(error) <= REF_PERIOD / 2)] = np.nan
        return error

    def output_time_error(self, start_cycle):
        """Time error of every DCO edge from the reference edge start_cycle on, against an ideal 2.000 GHz clock."""
        t0 = self.t_ref[start_cycle] if start_cycle < self.t_ref.size else self.t_ref[-1]
        first = int(np.searchsorted(self.edges, t0))
        edges = self.edges[first:]
        ideal = np.arange(edges.size) * IDEAL_PERIOD
        error = edges - edges[0] - ideal
        return error - np.mean(error)
