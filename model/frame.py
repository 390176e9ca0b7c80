import math
from dataclasses import dataclass, field

import numpy as np

BOLTZMANN = 1.380649e-23
STANDARD_G = 9.80665
FRAME_RATE = 1.024e6            # Hz, four slots of the 4.096 MHz clock
TRIM_START = 16
SEARCH_FRAMES = 32              # integration per trim bit
TRIM_BITS = 5


@dataclass
class Params:
    # SENSOR
    c_rest: float = 500e-15
    gap: float = 3.5e-6
    mass: float = 2.5e-8
    spring: float = 5.0
    damping: float = 9.0e-4
    c_pad: float = 1.5e-12       # on MASS; the stator pads only load the drivers

    # LEVELS
    vref1: float = 0.6
    vref2: float = 0.3
    vcmi: float = 0.25           # summing-node level, where MASS sits
    temp_c: float = 27.0

    # CAPACITORS
    cf1: float = 1e-12           # charge amplifier feedback, converter and DAC stage alike
    c_replica: float = 2.7e-12
    c_amp_wiring: float = 0.0
    c_mass_wiring: float = 100e-15
    c_ota_input: float = 0.5e-12
    c1: float = 400e-15
    c2: float = 400e-15
    cf3: float = 800e-15
    c3: float = 200e-15
    c4: float = 100e-15
    cf4: float = 400e-15
    c_unit: float = 2.743e-15
    c_trim: float = 85.0e-15
    c_round: float = 2.743e-15
    c_pair_p: float = 500e-15
    c_pair_n: float = 500e-15

    # AMPLIFIERS, open-loop gain as a ratio
    gain_conv: float = math.inf
    gain_dac: float = math.inf
    gain_int1: float = math.inf
    gain_int2: float = math.inf

    # OFFSETS, volts
    offset_conv: float = 0.0     # converter stage output
    offset_dac: float = 0.0      # DAC stage output
    offset_int1: float = 0.0     # int1 input
    offset_int2: float = 0.0     # int2 input
    offset_cmp: float = 0.0      # comparator input at which it turns

    # NOISE: white variance of one sample (V2) and flicker K in S(f) = K/f (V2)
    conv_white: float = 0.0      # converter output
    conv_flicker: float = 0.0
    dac_white: float = 0.0       # DAC stage output
    dac_flicker: float = 0.0
    int1_white: float = 0.0      # int1 input
    int1_flicker: float = 0.0
    int2_white: float = 0.0      # int2 input
    int2_flicker: float = 0.0
    noise: bool = True           # the sequences above, kT/C, reset noise and Brownian force
    electrostatic: bool = True


# SENSOR

def deflection(accel_g, p):
    """Static deflection x = m a / k."""
    return p.mass * accel_g * STANDARD_G / p.spring


def sensor(x, p):
    """Cs+ and Cs- of the parallel plates at deflection x."""
    return p.c_rest * p.gap / (p.gap - x), p.c_rest * p.gap / (p.gap + x)


def stator_mean_square(p, cal):
    """Mean over the four slots of (stator - MASS)^2, the same for both stators.

    In conversion each stator spends one sense slot at VREF1 and one at VSS, then VREF2 in C
    and VSS in D. In calibration both stators park at VSS.
    """
    if cal:
        return p.vcmi ** 2
    return ((p.vref1 - p.vcmi) ** 2 + p.vcmi ** 2 + (p.vref2 - p.vcmi) ** 2 + p.vcmi ** 2) / 4


def electrostatic_force(x, mean_square, p):
    """Force on the mass toward STP: 0.5 V^2 dC/dx of each plate."""
    c_plus, c_minus = sensor(x, p)
    return 0.5 * mean_square * (c_plus / (p.gap - x) - c_minus / (p.gap + x))


def mechanics(x, velocity, force, p, dt):
    """One frame of m x'' + b x' + k x = F, semi-implicit Euler."""
    velocity += dt * (force - p.spring * x - p.damping * velocity) / p.mass
    return x + dt * velocity, velocity


def brownian_sigma(p):
    """Standard deviation of the damping's force noise, 4kTb over fs/2."""
    return math.sqrt(4 * BOLTZMANN * (p.temp_c + 273.15) * p.damping * FRAME_RATE / 2)


# CHARGE AMPLIFIERS

def mass_node(c_plus, c_minus, p):
    """Capacitance on the summing node while a stage is joined to MASS."""
    return (c_plus + c_minus + p.c_pad + p.c_mass_wiring + p.c_trim + p.c_round
            + p.c_amp_wiring + p.c_ota_input)


def closed_loop(gain, c_node, c_feedback):
    """Settled closed-loop factor of a charge amplifier, 1 / (1 + 1/(A beta))."""
    return 1.0 / (1.0 + (1.0 + c_node / c_feedback) / gain)


def trim_capacitance(code, round_on, p):
    """Trim units that move like STP less those that move like STN, less the rounding unit."""
    return p.c_unit * (2 * code - 31) - (p.c_round if round_on else 0.0)


def converter(delta_c, chop, factor, p, noise):
    """Converter output after slot B: the sense charge VREF1 (Cs+ - Cs-), chopped, over Cf1."""
    return factor * chop * p.vref1 * delta_c / p.cf1 + p.offset_conv + noise


def dac_stage(sum_c, feedback, factor, p, noise):
    """DAC stage output after slot D: VREF2 (Cs+ + Cs-) over Cf2 while the feedback is on."""
    return (factor * p.vref2 * sum_c / p.cf1 if feedback else 0.0) + p.offset_dac + noise


# INTEGRATORS AND COMPARATOR

def integrator_factors(gain, c_inputs, c_feedback):
    """Pole and gain factor of an SC integrator with finite gain A."""
    denominator = 1.0 + (1.0 + c_inputs / c_feedback) / gain
    return (1.0 + 1.0 / gain) / denominator, 1.0 / denominator


def int1_step(int1, conv, chop, dac, sign, pole, factor, p, noise):
    """Slot B: C1 with the chop state it sampled, C2 with the bit's sign, and int1's own input error."""
    inputs = (p.c1 * chop * conv - p.c2 * sign * dac + (p.c1 + p.c2) * (p.offset_int1 + noise)) / p.cf3
    return pole * int1 + factor * inputs


def int2_step(int2, int1, bit, feedback, pole, factor, p, noise):
    """Slot D: C3 takes int1 after its update, C4 takes VREF2 with the bit's sign."""
    own_dac = p.c4 * bit * p.vref2 if feedback else 0.0
    inputs = (p.c3 * int1 - own_dac + (p.c3 + p.c4) * (p.offset_int2 + noise)) / p.cf4
    return pole * int2 + factor * inputs


def comparator(int2, p):
    """Bit latched at the end of slot D: +1 where int2 is above the offset."""
    return 1 if int2 > p.offset_cmp else -1


# NOISE SEQUENCES

def noise_sequence(frames, white, flicker, rng):
    """White samples of variance `white` plus flicker noise of density flicker/f."""
    values = rng.standard_normal(frames) * math.sqrt(white) if white > 0 else np.zeros(frames)
    if flicker > 0:
        spectrum = np.fft.rfft(rng.standard_normal(frames))
        frequency = np.fft.rfftfreq(frames, 1 / FRAME_RATE)
        shape = np.zeros_like(frequency)
        shape[1:] = np.sqrt(flicker / frequency[1:] * FRAME_RATE / 2)
        values = values + np.fft.irfft(spectrum * shape, frames)
    return values


def ktc_variance(p):
    """Sampled kT/C of each integrator's input pairs, referred to its input (sampling and transfer)."""
    kt = BOLTZMANN * (p.temp_c + 273.15)
    int1 = 4 * kt * (p.c1 + p.c2) / (p.c1 + p.c2) ** 2
    int2 = 4 * kt * (p.c3 + p.c4) / (p.c3 + p.c4) ** 2
    return int1, int2


def reset_variance(p):
    """Reset noise of a charge amplifier at its output, kT (C_mass + C_replica) / Cf^2."""
    kt = BOLTZMANN * (p.temp_c + 273.15)
    c_plus, c_minus = sensor(0.0, p)
    return kt * (mass_node(c_plus, c_minus, p) + p.c_replica) / p.cf1 ** 2


@dataclass
class Noise:
    conv: list
    dac: list
    int1: list
    int2: list
    force: list

    @classmethod
    def draw(cls, frames, p, seed):
        if not p.noise:
            silent = [0.0] * frames
            return cls(conv=silent, dac=silent, int1=silent, int2=silent, force=silent)
        rng = np.random.default_rng(seed)
        ktc1, ktc2 = ktc_variance(p)
        reset = reset_variance(p)
        force = rng.standard_normal(frames) * brownian_sigma(p)
        return cls(
            conv=noise_sequence(frames, p.conv_white + reset, p.conv_flicker, rng).tolist(),
            dac=noise_sequence(frames, p.dac_white + reset, p.dac_flicker, rng).tolist(),
            int1=noise_sequence(frames, p.int1_white + ktc1, p.int1_flicker, rng).tolist(),
            int2=noise_sequence(frames, p.int2_white + ktc2, p.int2_flicker, rng).tolist(),
            force=force.tolist(),
        )


# FRAME LOOP

@dataclass
class State:
    x: float = 0.0
    velocity: float = 0.0
    int1: float = 0.0
    int2: float = 0.0
    conv: float = 0.0            # converter output held on C1
    chop_held: int = 1           # chop state of the frame that C1 sampled
    dac: float = 0.0             # DAC stage output held on C2
    bit: int = -1                # latched at the end of the last frame
    chop: int = 1
    clear: int = 0               # frames left with the comparator cleared


@dataclass
class Record:
    int1: list = field(default_factory=list)
    int2: list = field(default_factory=list)
    bits: list = field(default_factory=list)      # the bit that int1's update of the frame used
    dac: list = field(default_factory=list)


def run_frames(state, p, accel_g, frames, noise, start=0, code=TRIM_START, round_on=False,
               cal=False, feedback=True, reset=False, record=None):
    """Step the slot timing for a number of frames.

    accel_g is a number or an array holding one value a frame. noise holds sequences indexed
    from start.
    """
    dt = 1.0 / FRAME_RATE
    trim = trim_capacitance(code, round_on, p)
    pair = p.c_pair_p - p.c_pair_n
    mean_square = stator_mean_square(p, cal) if p.electrostatic else 0.0
    pole1, factor1 = integrator_factors(p.gain_int1, p.c1 + p.c2, p.cf3)
    pole2, factor2 = integrator_factors(p.gain_int2, p.c3 + p.c4, p.cf4)
    accel = np.broadcast_to(np.asarray(accel_g, dtype=float), (frames,)).tolist()
    push = p.mass * STANDARD_G

    s = state
    for n in range(frames):
        k = start + n

        # SLOT B: int1 takes what C1 and C2 hold
        sign = s.bit if feedback else s.chop_held
        if reset:
            s.int1 = 0.0
        else:
            s.int1 = int1_step(s.int1, s.conv, s.chop_held, s.dac, sign, pole1, factor1, p, noise.int1[k])
        used_bit = s.bit

        # SLOTS A TO D: the sensor and both charge amplifiers
        c_plus, c_minus = sensor(s.x, p)
        factor_conv = closed_loop(p.gain_conv, mass_node(c_plus, c_minus, p), p.cf1)
        factor_dac = closed_loop(p.gain_dac, mass_node(c_plus, c_minus, p), p.cf1)
        delta = (pair if cal else c_plus - c_minus) + trim
        conv = converter(delta, s.chop, factor_conv, p, noise.conv[k])
        dac = dac_stage(c_plus + c_minus, feedback and not cal, factor_dac, p, noise.dac[k])

        # SLOT D: int2 and the comparator
        if reset:
            s.int2 = 0.0
        else:
            s.int2 = int2_step(s.int2, s.int1, s.bit, feedback, pole2, factor2, p, noise.int2[k])
        if s.clear > 0 or reset:
            s.bit = -1
            s.clear = max(s.clear - 1, 0)
        else:
            s.bit = comparator(s.int2, p)

        # MECHANICS
        force = push * accel[n] + noise.force[k]
        if mean_square:
            force += electrostatic_force(s.x, mean_square, p)
        s.x, s.velocity = mechanics(s.x, s.velocity, force, p, dt)

        s.conv, s.chop_held, s.dac = conv, s.chop, dac
        s.chop = -s.chop

        if record is not None:
            record.int1.append(s.int1)
            record.int2.append(s.int2)
            record.bits.append(used_bit)
            record.dac.append(dac)
    return start + frames


def settle_sensor(state, accel_g, p):
    """Start the mass at rest at its static deflection."""
    state.x = deflection(accel_g, p)
    state.velocity = 0.0


# TRIM SEARCH

def trim_search(state, p, noise, start=0):
    """Successive approximation of cal_ctrl: 32 frames a bit on the pair, rounding unit on.

    Each test starts from reset integrators and a cleared comparator, and the decision is the
    bit latched at the end of its 32nd frame: 1 means the code under test is too high.
    Returns the code and the next noise index.
    """
    code = TRIM_START
    mask = 1 << (TRIM_BITS - 1)
    k = start
    for _ in range(TRIM_BITS):
        k = run_frames(state, p, 0.0, 1, noise, start=k, code=code, round_on=True, cal=True,
                       feedback=False, reset=True)
        state.clear = 1
        k = run_frames(state, p, 0.0, SEARCH_FRAMES, noise, start=k, code=code, round_on=True,
                       cal=True, feedback=False)
        too_high = state.bit > 0
        code = ((code & ~mask) if too_high else code) | (mask >> 1)
        mask >>= 1
    return code, k
