"""Cycle-accurate port of the ctrl RTL: one method a clock edge, one attribute a register."""

# Sequencer states and gears, as the STATE and STATUS registers give them
IDLE, BIAS, SETTLE, SEARCH, HOLD, RUN, NO_BAND = range(7)
ACQUIRE, FAST, MID, FINE = range(4)

INTEGRAL_MIN = 2048
INTEGRAL_MAX = 30719
ACQUIRE_MAX = 2047
START_PVT = 16
START_INTEGRAL = 16384
NEAR_BOTTOM = 3071
NEAR_TOP = 29696
COUNT_OPEN, COUNT_CLOSE, COUNT_READ = 1, 129, 133

# Register addresses
CONTROL, INT_DELAY, PRESET_PVT, PRESET_ACQ = 0x0, 0x1, 0x2, 0x3
PRESET_INT_HI, PRESET_INT_LO, PRESET_GEAR, FORCE = 0x4, 0x5, 0x6, 0x7
STATUS, PVT, ACQ, INTEGRAL_HI, INTEGRAL_LO = 0x8, 0x9, 0xA, 0xB, 0xC
STATE, INDEX, DATA = 0xD, 0xE, 0xF

# Table behind DATA
GAIN = 0  # 0 to 4: acquire, fast, mid, dither, integer
SHIFT_CHANGES, SHIFT_DRIFT, LOSS_CHANGES, RAIL_STEP = 5, 6, 7, 8
TARGET_HI, TARGET_LO, LOW_HI, LOW_LO, HIGH_HI, HIGH_LO = 9, 10, 11, 12, 13, 14
COUNT_HI, COUNT_LO, TAIL_FAST = 15, 16, 17

# Gains as (Ki shift << 3) | Kp shift
GAIN_RESET = [0x22, 0x3C, 0x2A, 0x18, 0x29]
FORCE_PVT, FORCE_ACQ, FORCE_TRK = 1, 2, 4


def gain_shifts(gain):
    """Kp and Ki shifts of one GAIN entry as the port holds it."""
    return gain & 7, gain >> 3


def tracking_gains(gain):
    """Kp and Ki of a tracking gear's GAIN entry in tracking units a reference cycle.

    In integer mode Kp is the kick averaged over the cycle: half a unit is one unit for one slot,
    and a quarter unit is one unit for one slot every second cycle.
    """
    kp_shift, ki_shift = gain_shifts(gain)
    return (1 << kp_shift) / 8, (1 << ki_shift) / 2048


def thermometer(code):
    return (1 << code) - 1


def limit_code(value):
    return 0 if value < 0 else 16 if value > 16 else value


def limit_tracking(value):
    return INTEGRAL_MIN if value < INTEGRAL_MIN else INTEGRAL_MAX if value > INTEGRAL_MAX else value


def mash_carry(state1, state2, state_carry2, fraction):
    first = state1 + fraction
    second = state2 + (first & 7)
    return (first >> 3) + (second >> 3) - state_carry2


class Settings:
    """The register values that the loop uses, in one copy.

    The forced codes are the presets taken with the active copies; copy_from leaves them to
    the caller, since the presets are registers of the controller itself."""

    __slots__ = ("dither", "integer_delay", "force", "gain", "shift_changes", "shift_drift",
                 "loss_changes", "rail_step", "count_target", "no_band_low", "no_band_high",
                 "forced_pvt", "forced_acq", "forced_level")
    COPIED = __slots__[:11]

    def __init__(self, dither, integer_delay, forced=(16, 10, 64)):
        self.dither = dither
        self.integer_delay = integer_delay
        self.force = 0
        self.forced_pvt, self.forced_acq, self.forced_level = forced
        self.gain = list(GAIN_RESET)
        self.shift_changes = 3
        self.shift_drift = 3
        self.loss_changes = 2
        self.rail_step = 72
        self.count_target = 512
        self.no_band_low = 507
        self.no_band_high = 520

    def copy_from(self, other):
        for name in self.COPIED:
            value = getattr(other, name)
            setattr(self, name, list(value) if name == "gain" else value)


class Controller:
    def __init__(self, PRESET_PVT=16, PRESET_ACQ=10, PRESET_INTEGRAL=16384, PRESET_GEAR=1,
                 DITHER=1, INTEGER_DELAY=1, HOLD_CYCLES=4, TAIL_FAST_CYCLES=127,
                 COLD_START=0, SETTLE_CYCLES=32):
        self.p = dict(PRESET_PVT=PRESET_PVT, PRESET_ACQ=PRESET_ACQ,
                      PRESET_INTEGRAL=PRESET_INTEGRAL, PRESET_GEAR=PRESET_GEAR,
                      DITHER=DITHER, INTEGER_DELAY=INTEGER_DELAY, HOLD_CYCLES=HOLD_CYCLES,
                      TAIL_FAST_CYCLES=TAIL_FAST_CYCLES, COLD_START=COLD_START,
                      SETTLE_CYCLES=SETTLE_CYCLES)
        self.clk_ref = 0
        self.pending_write = None

        # Reset synchroniser, just after rst_n rises
        self.sync_stage = 0
        self.ref_rst_n = 0
        self._reset_ref()
        self.div_rst_n = 0
        self.decision_valid = 0
        self._reset_dco()
        self._outputs()

    # Reset states
    def _reset_ref(self):
        p = self.p
        self.enable = 1
        self.restart = 0
        self.cold_start = p["COLD_START"]
        self.preset_pvt = p["PRESET_PVT"]
        self.preset_acq = p["PRESET_ACQ"]
        self.preset_integral = p["PRESET_INTEGRAL"]
        self.preset_gear = p["PRESET_GEAR"]
        self.index = 0
        forced = (p["PRESET_PVT"], p["PRESET_ACQ"], p["PRESET_INTEGRAL"] >> 8)
        self.registers = Settings(p["DITHER"], p["INTEGER_DELAY"], forced)
        self.active = Settings(p["DITHER"], p["INTEGER_DELAY"], forced)
        # High bytes that wait for their low byte
        self.preset_hold = p["PRESET_INTEGRAL"] >> 8
        self.target_hold, self.low_hold, self.high_hold = 2, 1, 2
        self.tail_fast_cycles = p["TAIL_FAST_CYCLES"]
        self.fast_count = 0
        self.count_clear = 0

        # Sequencer
        self.state = BIAS if p["COLD_START"] else HOLD
        self.timer = 0
        self.release_divider = 0
        self.preset_entry = 1
        self.retried = 0
        self.acquire_start = p["PRESET_ACQ"]
        self.gear = p["PRESET_GEAR"]
        self.loop_pvt = p["PRESET_PVT"]
        self.loop_acq = p["PRESET_ACQ"]
        self.locked = 0
        self.no_band = 0
        self.window = 0
        self.last_count = 0
        self.bit_index = 0
        self.result = 0
        self.recount = 0
        self.held = 0
        self.blank = 0
        self.quiet_active = 0
        self.quiet_timer = 0
        self.recentre_due = 0
        self.recentre_up = 0
        self.limit_run = 0
        self.edge_run = 0
        self.acquire_run = 0
        self.sum = 0

        # Window
        self.history = 0
        self.changes = 0
        self.ones = 0
        self.filled = 0

        # Filter
        self.integral = p["PRESET_INTEGRAL"]
        self.acquire_integral = p["PRESET_ACQ"] << 6

    def _reset_dco(self):
        preset_level = self.p["PRESET_INTEGRAL"] >> 8
        self.first_next = 1
        self.alternate = 1
        self.level_q = preset_level
        self.kp_q = 0
        self.tracking_q = 0
        self.dither_q = self.p["DITHER"]
        self.integer_delay_q = 0
        self.early_pipe = 0
        self.valid_pipe = 0
        self.code_up = self.code_down = self.code_hold = preset_level >> 3
        self.fraction_up = self.fraction_down = self.fraction_hold = 0
        self.accumulator1 = self.accumulator2 = 0
        self.rise_sync = self.rise_count = 0
        self.fall_sync = self.fall_count = 0

    # Reference domain, combinational
    def _gain(self):
        gear = self.gear
        row = (3 if self.active.dither else 4) if gear == FINE else gear
        return gain_shifts(self.active.gain[row])

    def _kp(self):
        return 0 if self.gear == ACQUIRE else 1 << self._gain()[0]

    def _level(self):
        if self.active.force & FORCE_TRK:
            return self.active.forced_level
        return self.integral >> 8

    def _tracking(self):
        return int(self.gear != ACQUIRE and not self.active.force & FORCE_TRK)

    def _read_data(self, address):
        registers = self.registers
        if address == CONTROL:
            return (self.cold_start << 3) | (registers.dither << 1) | self.enable
        if address == INT_DELAY:
            return registers.integer_delay
        if address == PRESET_PVT:
            return self.preset_pvt
        if address == PRESET_ACQ:
            return self.preset_acq
        if address == PRESET_INT_HI:
            return self.preset_integral >> 8
        if address == PRESET_INT_LO:
            return self.preset_integral & 0xFF
        if address == PRESET_GEAR:
            return self.preset_gear
        if address == FORCE:
            return registers.force
        if address == STATUS:
            return ((self.gear << 4) | (self.active.dither << 3) | (self.no_band << 2)
                    | (self.locked << 1) | int(self.state == RUN))
        if address == PVT:
            return self.pvt
        if address == ACQ:
            return self.acq
        if address == INTEGRAL_HI:
            return self.integral >> 8
        if address == INTEGRAL_LO:
            return self.integral & 0xFF
        if address == STATE:
            return self.state
        if address == INDEX:
            return self.index
        return self._table(self.index)

    def _table(self, index):
        registers = self.registers
        if index < 5:
            gain = registers.gain[index]
            return ((gain >> 3) << 4) | (gain & 7)
        values = {
            SHIFT_CHANGES: registers.shift_changes, SHIFT_DRIFT: registers.shift_drift,
            LOSS_CHANGES: registers.loss_changes, RAIL_STEP: registers.rail_step,
            TARGET_HI: registers.count_target >> 8, TARGET_LO: registers.count_target & 0xFF,
            LOW_HI: registers.no_band_low >> 8, LOW_LO: registers.no_band_low & 0xFF,
            HIGH_HI: registers.no_band_high >> 8, HIGH_LO: registers.no_band_high & 0xFF,
            COUNT_HI: self.last_count >> 8, COUNT_LO: self.last_count & 0xFF,
            TAIL_FAST: self.tail_fast_cycles,
        }
        return values.get(index, 0)

    def _write(self, address, data):
        registers = self.registers
        if address == CONTROL:
            self.enable = data & 1
            registers.dither = (data >> 1) & 1
            self.cold_start = (data >> 3) & 1
        elif address == INT_DELAY:
            registers.integer_delay = data & 3
        elif address == PRESET_PVT:
            self.preset_pvt = data & 0x1F
        elif address == PRESET_ACQ:
            self.preset_acq = data & 0x1F
        elif address == PRESET_INT_HI:
            self.preset_hold = data & 0x7F
        elif address == PRESET_INT_LO:
            self.preset_integral = (self.preset_hold << 8) | data
        elif address == PRESET_GEAR:
            self.preset_gear = data & 3
        elif address == FORCE:
            registers.force = data & 7
        elif address == INDEX:
            self.index = data & 0x1F
        elif address == DATA:
            index = self.index
            if index < 5:
                registers.gain[index] = ((data >> 4) << 3) | (data & 7)
            elif index == SHIFT_CHANGES:
                registers.shift_changes = data & 0x7F
            elif index == SHIFT_DRIFT:
                registers.shift_drift = data & 0x7F
            elif index == LOSS_CHANGES:
                registers.loss_changes = data & 0x7F
            elif index == RAIL_STEP:
                registers.rail_step = data
            elif index == TARGET_HI:
                self.target_hold = data & 3
            elif index == TARGET_LO:
                registers.count_target = (self.target_hold << 8) | data
            elif index == LOW_HI:
                self.low_hold = data & 3
            elif index == LOW_LO:
                registers.no_band_low = (self.low_hold << 8) | data
            elif index == HIGH_HI:
                self.high_hold = data & 3
            elif index == HIGH_LO:
                registers.no_band_high = (self.high_hold << 8) | data
            elif index == TAIL_FAST:
                self.tail_fast_cycles = data

    # APB
    def write(self, address, data):
        """Write taken at the next rising clk_ref."""
        self.pending_write = (address & 0xF, data & 0xFF)

    def read(self, address):
        """Value that a read started now returns."""
        return self._read_data(address & 0xF)

    # Rising clk_ref
    def ref_rise(self, early):
        self.clk_ref = 1
        write = self.pending_write
        self.pending_write = None
        synchronised = self.ref_rst_n
        self.ref_rst_n = self.sync_stage
        self.sync_stage = 1
        if not synchronised:
            return

        p = self.p
        settings = self.active
        state = self.state
        gear = self.gear
        tracking_gear = gear != ACQUIRE
        active = self.enable and not self.restart
        tail_fast = self.fast_count < self.tail_fast_cycles
        count = self.rise_count + self.fall_count

        # Window
        history = self.history
        change = early ^ (history & 1)
        leaving_change = ((history >> 63) ^ (history >> 64)) & 1
        changes_next = self.changes + change - leaving_change
        ones_next = self.ones + early - ((history >> 63) & 1)
        filled_next = self.filled if self.filled == 65 else self.filled + 1
        kp_shift, ki_shift = self._gain()
        full = filled_next == 65
        moved = abs(2 * ones_next - 64) << ki_shift
        allowed = settings.shift_drift << (6 if not tracking_gear else 8 if settings.dither else 10)
        holds = changes_next >= settings.shift_changes and moved <= allowed
        silent = changes_next < settings.loss_changes

        # Filter
        ki = 1 << ki_shift
        integral_next = limit_tracking(self.integral + ki if early else self.integral - ki)
        acquire_stepped = self.acquire_integral + ki if early else self.acquire_integral - ki
        acquire_next = 0 if acquire_stepped < 0 else min(acquire_stepped, ACQUIRE_MAX)
        acquire_floor = acquire_next >> 6
        acquire_kicked = acquire_floor + (1 << kp_shift) if early else acquire_floor - (1 << kp_shift)
        acquire_code = 0 if acquire_kicked < 0 else min(acquire_kicked, 31)

        # Run events
        step = state == RUN and self.decision_valid
        window_holds = full and holds
        near_top = integral_next >= NEAR_TOP
        near_limit = near_top or integral_next <= NEAR_BOTTOM
        edge_high = acquire_floor == 31
        at_edge = edge_high or acquire_floor == 0
        acq = self.loop_acq
        run = active and step
        rail_event = (run and tracking_gear and near_limit and self.limit_run == 63
                      and (acq != 31 if near_top else acq != 0))
        loss_event = (run and tracking_gear and not rail_event and self.quiet_active and not change
                      and self.quiet_timer == 255)
        quiet = tracking_gear and not self.quiet_active and self.blank == 0 and full and silent
        silent_event = run and not rail_event and not loss_event and quiet
        edge_event = run and not tracking_gear and at_edge and (self.edge_run == 255 or self.acquire_run == 511)
        judged = run and not rail_event and not loss_event and not silent_event and self.held == 64 and window_holds
        shift_event = judged and not edge_event and gear != FINE
        lock_event = judged and gear == FINE

        value = integral_next if tracking_gear else acquire_code
        total = self.sum + value + 32
        mean = total >> 6
        handover = START_INTEGRAL + ((total & 63) - 32) * settings.rail_step * 4
        rail_units = settings.rail_step << 8
        apply = state != RUN or shift_event or silent_event or rail_event
        window_clear = state != RUN

        # Integral loads
        track_load = acquire_load = False
        track_value = START_INTEGRAL
        acquire_value = self.preset_acq << 6
        if state == IDLE:
            track_load = acquire_load = True
            track_value = self.preset_integral
        elif state == HOLD:
            track_load = acquire_load = True
            if self.preset_entry:
                track_value = self.preset_integral
            else:
                acquire_value = self.acquire_start << 6
        elif state in (BIAS, SETTLE, SEARCH, NO_BAND):
            track_load = acquire_load = True
        elif rail_event:
            track_load = True
            track_value = integral_next - rail_units if near_top else integral_next + rail_units
        elif shift_event:
            track_load = True
            track_value = mean if tracking_gear else handover

        # Filter registers
        if track_load:
            self.integral = limit_tracking(track_value)
        elif step and tracking_gear:
            self.integral = integral_next
        if acquire_load:
            self.acquire_integral = acquire_value
        elif step and not tracking_gear:
            self.acquire_integral = acquire_next

        # Window registers
        if window_clear:
            self.history = self.changes = self.ones = self.filled = 0
        elif step:
            self.history = ((history << 1) | early) & ((1 << 65) - 1)
            self.changes = changes_next
            self.ones = ones_next
            self.filled = filled_next

        # Sequencer
        self._sequence(active, tail_fast, count, step, early, tracking_gear, window_holds, near_top,
                       near_limit, at_edge, edge_high, change, acquire_code, value, mean,
                       rail_event, loss_event, silent_event, edge_event, shift_event, lock_event)

        # Tail filter bypass
        if not self.enable:
            self.fast_count = 0
        elif tail_fast:
            self.fast_count += 1

        # The edge counter is held clear while count_clear is high
        if self.count_clear:
            self.rise_count = self.fall_count = self.rise_sync = self.fall_sync = 0

        # Registers and their active copies
        if apply:
            self.active.copy_from(self.registers)
            active = self.active
            active.forced_pvt, active.forced_acq = self.preset_pvt, self.preset_acq
            active.forced_level = self.preset_integral >> 8
        self.restart = int(write is not None and write[0] == CONTROL and bool(write[1] & 4))
        if write is not None:
            self._write(*write)
        self._outputs()

    def _sequence(self, active, tail_fast, count, step, early, tracking_gear, window_holds, near_top,
                  near_limit, at_edge, edge_high, change, acquire_code, value, mean,
                  rail_event, loss_event, silent_event, edge_event, shift_event, lock_event):
        p = self.p
        state = self.state
        settings = self.active
        self.count_clear = 0
        if not active:
            self.state = IDLE if not self.enable else BIAS if self.cold_start else HOLD
            self.timer = 0
            self.release_divider = 0
            self.preset_entry = 1
            self.retried = 0
            self.locked = 0
            self.no_band = 0
            self.window = 0
            self.recentre_due = 0
            return

        if state == IDLE:
            self.state = BIAS if self.cold_start else HOLD
            self.loop_pvt = self.preset_pvt
            self.loop_acq = self.preset_acq
            self.gear = self.preset_gear

        elif state == BIAS:
            self.loop_pvt = START_PVT
            self.loop_acq = self.preset_acq
            self.gear = ACQUIRE
            if not tail_fast:
                self.state = SETTLE
                self.release_divider = 1

        elif state == SETTLE:
            if self.timer == (p["SETTLE_CYCLES"] - 1) & 0xFF:
                self.state = SEARCH
                self.timer = 0
                self.count_clear = 1
                self.bit_index = 4
                self.result = 0
                self.recount = 0
                self.loop_pvt = START_PVT
            else:
                self.timer = (self.timer + 1) & 0xFF

        elif state == SEARCH:
            timer = self.timer
            self.timer = (timer + 1) & 0xFF
            if timer == COUNT_OPEN:
                self.window = 1
            if timer == COUNT_CLOSE:
                self.window = 0
            if timer == COUNT_READ:
                self.timer = 0
                self.last_count = count
                self.count_clear = 1
                pvt = self.loop_pvt
                kept = pvt if count >= settings.count_target else self.result
                if self.recount:
                    if count < settings.no_band_low:
                        self.state = NO_BAND
                        self.no_band = 1
                    else:
                        self._enter_acquire(self.preset_acq)
                elif pvt == 31 and count > settings.no_band_high:
                    self.state = NO_BAND
                    self.no_band = 1
                elif self.bit_index == 0:
                    self.loop_pvt = kept
                    self.result = kept
                    if kept == 0:
                        self.recount = 1
                    else:
                        self._enter_acquire(self.preset_acq)
                else:
                    self.bit_index -= 1
                    self.result = kept
                    self.loop_pvt = kept | (1 << self.bit_index)

        elif state == HOLD:
            if self.preset_entry:
                self.loop_pvt = self.preset_pvt
                self.loop_acq = self.preset_acq
                self.gear = self.preset_gear
            else:
                self.loop_acq = self.acquire_start
                self.gear = ACQUIRE
            self.locked = 0
            self.held = 0
            self.blank = 128 if self.preset_entry else 0
            self.quiet_active = self.quiet_timer = 0
            self.limit_run = self.edge_run = self.acquire_run = 0
            self.sum = 0
            if self.timer != p["HOLD_CYCLES"]:
                self.timer = (self.timer + 1) & 0xFF
            elif not tail_fast:
                self.release_divider = 1
                self.state = RUN

        elif state == RUN:
            self._run(step, window_holds, near_top, near_limit, at_edge, edge_high, change, acquire_code, value,
                      mean, rail_event, loss_event, silent_event, edge_event, shift_event, lock_event,
                      tracking_gear)

    def _run(self, step, window_holds, near_top, near_limit, at_edge, edge_high, change, acquire_code, value,
             mean, rail_event, loss_event, silent_event, edge_event, shift_event, lock_event, tracking_gear):
        # A re-centring's acquisition step waits one reference cycle, for the clk125 edge on which the
        # DCO's flops take the tracking word that makes up for it. The rules below read the code as it was.
        acq = self.loop_acq
        if self.recentre_due:
            self.loop_acq = self.loop_acq + 1 if self.recentre_up else self.loop_acq - 1
            self.recentre_due = 0
        if step:
            held = self.held
            if held == 0:
                self.held = int(window_holds)
            elif held == 64:
                self.held = 0
            else:
                self.held = held + 1
            self.sum = self.sum + value if held not in (0, 64) else 0
            if self.blank:
                self.blank -= 1
            self.limit_run = (self.limit_run + 1) & 63 if tracking_gear and near_limit else 0
            self.edge_run = (self.edge_run + 1) & 0xFF if not tracking_gear and at_edge else 0
            self.acquire_run = 0 if tracking_gear else min(self.acquire_run + 1, 511)

            if not tracking_gear:
                self.loop_acq = acquire_code

            if self.quiet_active:
                if change:
                    self.quiet_active = 0
                    self.quiet_timer = 0
                else:
                    self.quiet_timer = min(self.quiet_timer + 1, 255)

            if rail_event:
                self.recentre_due = 1
                self.recentre_up = int(near_top)
                self.gear = FAST
                self.locked = 0
                self.held = self.sum = 0
                self.blank = 128
            elif loss_event:
                self._enter_acquire(acq)
                self.locked = 0
            elif silent_event:
                self.quiet_active = 1
                self.quiet_timer = 0
                self.gear = FAST
                self.locked = 0
                self.held = self.sum = 0
                self.blank = 128
            elif edge_event:
                pvt = self.loop_pvt
                if self.retried or (pvt == 31 if edge_high else pvt == 0):
                    self.state = NO_BAND
                    self.no_band = 1
                else:
                    self._enter_acquire(self.preset_acq)
                    self.loop_pvt = pvt + 1 if edge_high else pvt - 1
                    self.retried = 1
            elif shift_event:
                self.gear = self.gear + 1
                self.held = self.sum = 0
                self.blank = 128
                if not tracking_gear:
                    self.loop_acq = mean & 0x1F
            elif lock_event:
                self.locked = 1
                self.retried = 0

    def _enter_acquire(self, code):
        self.state = HOLD
        self.timer = 0
        self.release_divider = 0
        self.preset_entry = 0
        self.acquire_start = code

    # Falling clk_ref
    def ref_fall(self, early):
        self.clk_ref = 0
        if not self.ref_rst_n:
            return
        previous = self.div_rst_n
        self.div_rst_n = self.release_divider
        self.decision_valid = int(self.release_divider and previous)
        if not self.div_rst_n:
            self._reset_dco()
        self._outputs()

    # clk125 edges
    def clk125_rise(self):
        if not self.div_rst_n:
            return
        if self.count_clear:
            return
        sync = self.rise_sync
        if sync & 2:
            self.rise_count = (self.rise_count + 1) & 0x1FF if sync & 4 else 1
        self.rise_sync = ((sync << 1) | self.window) & 7

    def _selected(self):
        tap = 0 if self.dither_q else 2 * self.integer_delay_q
        if not ((self.valid_pipe >> tap) & 1 and self.tracking_q):
            return self.code_hold, self.fraction_hold
        if (self.early_pipe >> tap) & 1:
            return self.code_up, self.fraction_up
        return self.code_down, self.fraction_down

    def clk125_fall(self, early):
        if not self.div_rst_n:
            return
        if not self.count_clear:
            sync = self.fall_sync
            if sync & 2:
                self.fall_count = (self.fall_count + 1) & 0x1FF if sync & 4 else 1
            self.fall_sync = ((sync << 1) | self.window) & 7

        code, fraction = self._selected()

        # Word for the next slot
        if self.first_next:
            level = self._level()
            kp = self._kp()
            tracking = self._tracking()
            dither = self.active.dither
            integer_delay = self.active.integer_delay
        else:
            level = self.level_q
            kp = self.kp_q
            tracking = self.tracking_q
            dither = self.dither_q
            integer_delay = self.integer_delay_q

        # Signed sums, saturated after the carry
        sum_up = level + kp
        sum_down = level - kp
        fraction_up = sum_up & 7
        fraction_down = sum_down & 7
        fraction_hold = level & 7

        # MASH-2 step
        if self.tracking_q and self.dither_q:
            sum1 = self.accumulator1 + fraction
            sum2 = self.accumulator2 + (sum1 & 7)
            next1, next2, next_carry2 = sum1 & 7, sum2 & 7, sum2 >> 3
        else:
            next1 = next2 = next_carry2 = 0

        if dither:
            code_up = limit_code((sum_up >> 3) + mash_carry(next1, next2, next_carry2, fraction_up))
            code_down = limit_code((sum_down >> 3) + mash_carry(next1, next2, next_carry2, fraction_down))
            code_hold = limit_code((level >> 3) + mash_carry(next1, next2, next_carry2, fraction_hold))
        else:
            units = level >> 3
            half_unit = self.first_next and (level >> 2) & 1
            kick = ((kp >> 3) + (self.first_next and (kp >> 2) & 1)
                    + (self.first_next and (kp >> 1) & 1 and self.alternate))
            code_up = limit_code(units + half_unit + kick)
            code_down = limit_code(units + half_unit - kick)
            code_hold = limit_code(units + half_unit)

        # Registers
        self.accumulator1, self.accumulator2 = next1, next2
        if self.first_next:
            self.alternate ^= 1
        self.first_next = self.clk_ref
        self.level_q, self.kp_q, self.tracking_q = level, kp, tracking
        self.dither_q, self.integer_delay_q = dither, integer_delay
        self.early_pipe = ((self.early_pipe << 1) | early) & 0x7F
        self.valid_pipe = ((self.valid_pipe << 1) | self.decision_valid) & 0x7F
        self.code_up, self.code_down, self.code_hold = code_up, code_down, code_hold
        self.fraction_up, self.fraction_down, self.fraction_hold = fraction_up, fraction_down, fraction_hold
        self.trk = thermometer(self._selected()[0])

    # Outputs
    def _outputs(self):
        force = self.active.force
        self.pvt = self.active.forced_pvt if force & FORCE_PVT else self.loop_pvt
        self.acq = self.active.forced_acq if force & FORCE_ACQ else self.loop_acq
        self.trk = thermometer(self._selected()[0])
        self.bias_en = self.enable
        self.tail_fast = int(self.fast_count < self.tail_fast_cycles)
