"""Integral path of qclk_logic, one reference cycle at a time"""
from dataclasses import dataclass

ACQUIRE, TRACK, LOCK = "ACQUIRE", "TRACK", "LOCK"
LOCK_CYCLES = 64
RAIL_CYCLES = 64
ACQUIRE_LIMIT = 4096
SIGN_CHANGES = 4
FRACTION_BITS = 6
ACC_TOP = (1 << 16) - 1
SCHEDULES = ("armed", "step", "shift")


def sigma_delta_codes(acc_values, sd_acc=0):
    """DAC codes that the first-order sigma-delta gives for a run of accumulator values"""
    codes = []
    for acc in acc_values:
        total = sd_acc + (acc & 63)
        codes.append(min(1023, (acc >> FRACTION_BITS) + (total >> FRACTION_BITS)))
        sd_acc = total & 63
    return codes


@dataclass
class Bits:
    i_bit: int
    q_bit: int
    w_bit: int
    early: int


class LoopLogic:
    """Registers of the accumulator, sigma-delta and sequencer from acquisition on

    clock() is one rising reference edge: it takes the sampler bits captured on the falling edge
    before it and the early bit, and returns the code registered for the DAC at that edge, which
    the RTL computes from the accumulator and sigma-delta before the edge. Schedule "armed" is the
    RTL's: a sign change of i_bit counts only between two aligned cycles, the first one after the
    acquisition gear is taken only arms the descent, and each later one drops the gear by one down
    to the tracking gear. "step" drops a gear at every sign change against the last aligned bit,
    however old, and "shift" is the first loop's single shift to the tracking gear after four
    sign changes. The RTL's restart of the searches after 64 cycles on a rail sets cal_fail here.
    """

    def __init__(self, acquire_gear, track_gear, start_code, schedule="armed", gear_manual=False):
        if schedule not in SCHEDULES:
            raise ValueError(f"schedule must be one of {SCHEDULES}, got {schedule!r}")
        self.acquire_gear, self.track_gear = acquire_gear, track_gear
        self.schedule, self.gear_manual = schedule, gear_manual
        self.acc = start_code << FRACTION_BITS
        self.sd_acc = 0
        self.state = ACQUIRE
        self.gear_now = acquire_gear
        self.sign_count = 0
        self.last_i = 0
        self.last_valid = False
        self.armed = False
        self.lock_count = 0
        self.rail_count = 0
        self.acquire_timer = 0
        self.outside_once = False
        self.cal_fail = False
        self.lol = False

    def gear(self, q_bit):
        if self.gear_manual or q_bit:
            return self.acquire_gear
        if self.state == ACQUIRE:
            return self.acquire_gear if self.schedule == "shift" else self.gear_now
        return self.track_gear

    def code(self):
        total = self.sd_acc + (self.acc & 63)
        return min(1023, (self.acc >> FRACTION_BITS) + (total >> FRACTION_BITS))

    def clock(self, bits):
        aligned = bits.w_bit and not bits.q_bit
        step_down = bits.i_bit if aligned else bits.early
        registered = self.code()
        at_rail = self.acc in (0, ACC_TOP)

        # accumulator and sigma-delta
        step = 1 << self.gear(bits.q_bit)
        acc = self.acc - step if step_down else self.acc + step
        self.sd_acc = (self.sd_acc + (self.acc & 63)) & 63
        self.acc = min(max(acc, 0), ACC_TOP)

        self._sequence(bits, aligned, at_rail)
        return registered

    def _sequence(self, bits, aligned, at_rail):
        state = self.state
        if state != LOCK:
            if self.acquire_timer == ACQUIRE_LIMIT - 1:
                self.cal_fail = True
            else:
                self.acquire_timer += 1

        # the RTL restarts the searches here, which the model leaves out
        if self.rail_count == RAIL_CYCLES - 1:
            self.rail_count, self.cal_fail = 0, True
        else:
            self.rail_count = self.rail_count + 1 if state == ACQUIRE and at_rail else 0

        # gear descent on sign changes of i_bit at aligned edges
        changed = aligned and bits.i_bit != self.last_i
        if self.schedule == "armed":
            changed = changed and self.last_valid
            self.last_valid = bool(aligned)
        if aligned:
            self.last_i = bits.i_bit
        if state == ACQUIRE:
            if self.schedule == "shift":
                if changed:
                    if self.sign_count == SIGN_CHANGES - 1:
                        self.state, self.lock_count = TRACK, 0
                    else:
                        self.sign_count += 1
            elif not aligned:
                self.gear_now, self.armed = self.acquire_gear, False
            elif changed and self.schedule == "armed" and not self.armed:
                self.armed = True
            elif changed:
                if self.gear_now <= self.track_gear + 1:
                    self.state, self.lock_count, self.gear_now = TRACK, 0, self.track_gear
                else:
                    self.gear_now -= 1

        # aligned cycles towards lock, at the tracking gear only
        if state == TRACK:
            if not aligned:
                self.lock_count = 0
            elif self.lock_count == LOCK_CYCLES - 1:
                if not self.cal_fail:
                    self.state = LOCK
            else:
                self.lock_count += 1

        # loss of lock after two cycles with W outside
        if state == LOCK and not bits.w_bit and self.outside_once:
            self.lol = True
            self.state, self.sign_count, self.acquire_timer = ACQUIRE, 0, 0
            self.gear_now = self.acquire_gear
        self.outside_once = state == LOCK and not bits.w_bit
