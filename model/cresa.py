#---------------------------------------------------------------------------
# cresa.py  CRESA strike recovery, critical charge and read error
#---------------------------------------------------------------------------
import math

#--- strike and device card ----------------------------------------------------
TAU_A  = 150e-12    # strike fall time constant (s)
TAU_B  = 50e-12     # strike rise time constant (s)
CHARGE = 150e-15    # single-node strike charge (C)
BAND   = 0.1        # recovered: within this fraction of VDD of the stored rail

R_P       = 3.47e3  # parallel junction (Ohm)
TMR       = 1.5
SIGMA_TMR = 0.10    # relative sigma on TMR
SIGMA_TOX = 0.02    # relative sigma on barrier thickness
TOX       = 0.85e-9
PHI       = 0.4     # barrier height (eV)

ELECTRON_MASS = 9.1093837e-31
ELEMENTARY    = 1.602176634e-19
PLANCK        = 6.62607015e-34


class ModelError(ValueError):
    pass


def _check(**values):
    for name, value in values.items():
        if value is None:
            raise ModelError(f"{name} is missing")
        try:
            number = float(value)
        except (TypeError, ValueError):
            raise ModelError(f"{name} is not a number: {value!r}") from None
        if not math.isfinite(number):
            raise ModelError(f"{name} is not finite: {value!r}")


def _positive(**values):
    _check(**values)
    for name, value in values.items():
        if float(value) <= 0:
            raise ModelError(f"{name} must be positive, got {value!r}")


#--- strike current ------------------------------------------------------------

def peak_current(charge=CHARGE, tau_a=TAU_A, tau_b=TAU_B):
    """I0 of I(t) = I0 (exp(-t/tau_a) - exp(-t/tau_b))."""
    _positive(charge=charge, tau_a=tau_a, tau_b=tau_b)
    if tau_a <= tau_b:
        raise ModelError("tau_a must exceed tau_b")
    return charge / (tau_a - tau_b)


def strike_current(t, charge=CHARGE, tau_a=TAU_A, tau_b=TAU_B):
    _check(t=t)
    if t <= 0:
        return 0.0
    return peak_current(charge, tau_a, tau_b) * (math.exp(-t / tau_a) - math.exp(-t / tau_b))


def strike_charge(t0, t1, charge=CHARGE, tau_a=TAU_A, tau_b=TAU_B):
    """Charge that the strike delivers between t0 and t1 (both >= 0)."""
    _check(t0=t0, t1=t1)
    i0 = peak_current(charge, tau_a, tau_b)
    def integral(t):
        return i0 * (tau_a * (1 - math.exp(-t / tau_a)) - tau_b * (1 - math.exp(-t / tau_b)))
    return integral(max(t1, 0.0)) - integral(max(t0, 0.0))


def time_above(current, charge=CHARGE, tau_a=TAU_A, tau_b=TAU_B):
    """Time from the strike's start until its current falls below current for good.
    About tau_a ln(I0 / current) for a large strike; zero if the strike never
    reaches current."""
    _positive(current=current)
    t_peak = tau_a * tau_b / (tau_a - tau_b) * math.log(tau_a / tau_b)
    if strike_current(t_peak, charge, tau_a, tau_b) <= current:
        return 0.0
    low, high = t_peak, t_peak + 60 * tau_a
    for _ in range(200):
        middle = 0.5 * (low + high)
        if strike_current(middle, charge, tau_a, tau_b) > current:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


#--- recovery ------------------------------------------------------------------

def step_time(c_node, swing, restore, start, restore_end=None, charge=CHARGE, tau_a=TAU_A, tau_b=TAU_B):
    """Time after start for the restore current to move c_node back by swing
    against the strike's remaining tail. The current runs linearly from
    restore at the start of the swing to restore_end at its end (constant
    if restore_end is not given)."""
    _positive(c_node=c_node, restore=restore)
    _check(swing=swing, start=start)
    if restore_end is None:
        restore_end = restore
    _positive(restore_end=restore_end)
    if swing <= 0:
        return 0.0
    step = 0.05e-12
    moved, t = 0.0, 0.0
    while moved < swing:
        current = restore + (restore_end - restore) * moved / swing
        moved = max(moved + step * (current - strike_current(start + t, charge, tau_a, tau_b)) / c_node, 0.0)
        t += step
        if t > 1e-7:
            raise ModelError("restore current never wins against the strike")
    return t


def decay_time(c_joint, v_bl, i_d, vdd):
    """Joint decay of the node and its bit line from V_BL into the band,
    tau ln(V_BL / (0.1 VDD)) with tau = C V_BL / I_D."""
    _positive(c_joint=c_joint, v_bl=v_bl, i_d=i_d, vdd=vdd)
    level = BAND * vdd
    if v_bl <= level:
        return 0.0
    tau = c_joint * v_bl / i_d
    return tau * math.log(v_bl / level)


def drive_limited(c_q, c_bl, v_bl, i_d, i_band, vdd, stored_high, charge=CHARGE):
    """Struck node held at the far rail while the strike exceeds I_D, then a
    step back and, for a low node, the joint decay with BL. A high node's
    PMOS leaves saturation on the way, so its current falls to I_band at
    the band edge."""
    _positive(c_q=c_q, i_d=i_d, vdd=vdd)
    held = time_above(i_d, charge)
    if stored_high:
        _positive(i_band=i_band)
        return held + step_time(c_q, (1 - BAND) * vdd, i_d, held, i_band, charge)
    _positive(c_bl=c_bl, v_bl=v_bl)
    floor = max(v_bl, BAND * vdd)
    step = step_time(c_q, vdd - floor, i_d, held, charge=charge)
    return held + step + decay_time(c_q + c_bl, v_bl, i_d, vdd)


def rc_response(t, c_node, r_node, charge=CHARGE, tau_a=TAU_A, tau_b=TAU_B):
    """Deviation of a node of c_node, held by r_node, under the strike."""
    _positive(c_node=c_node, r_node=r_node)
    _check(t=t)
    if t <= 0:
        return 0.0
    rate = 1 / (c_node * r_node)
    # A node time constant equal to tau_a or tau_b is nudged off the pole.
    for tau in (tau_a, tau_b):
        if abs(rate * tau - 1) < 1e-4:
            rate *= 1.0002
    def part(tau):
        return (math.exp(-t / tau) - math.exp(-t * rate)) / (rate - 1 / tau)
    return peak_current(charge, tau_a, tau_b) / c_node * (part(tau_a) - part(tau_b))


def tail_limited(c_node, i_band, vdd, charge=CHARGE, tau_a=TAU_A, tau_b=TAU_B):
    """The node as an RC, with R the band-edge deviation over the restore
    current there: last time it stands outside the band."""
    _positive(c_node=c_node, i_band=i_band, vdd=vdd)
    level = BAND * vdd
    r_node = level / i_band
    def outside(t):
        return rc_response(t, c_node, r_node, charge, tau_a, tau_b) > level
    step = tau_b / 20
    t, peak, peak_value = step, 0.0, 0.0
    limit = 50 * (tau_a + c_node * r_node)
    while t < limit:
        value = rc_response(t, c_node, r_node, charge, tau_a, tau_b)
        if value > peak_value:
            peak, peak_value = t, value
        t += step
    if peak_value <= level:
        return 0.0
    low, high = peak, limit
    if outside(high):
        raise ModelError("node never returns to its band")
    for _ in range(200):
        middle = 0.5 * (low + high)
        if outside(middle):
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def strike_peak(charge=CHARGE, tau_a=TAU_A, tau_b=TAU_B):
    """Largest current of the strike, about 0.385 I0."""
    t_peak = tau_a * tau_b / (tau_a - tau_b) * math.log(tau_a / tau_b)
    return strike_current(t_peak, charge, tau_a, tau_b)


def recovery_time(c_q, c_bl, v_bl, i_d, i_band, vdd, stored_high, charge=CHARGE):
    """Recovery of a struck node. A strike whose peak exceeds I_D drives the
    node to the far rail, and recovery is the later of the drive-limited and
    the tail-limited estimates; a weaker one never gets past the restoring
    device, so the node stays an RC and only the tail applies. A low node
    shares its charge with BL through N2."""
    _check(stored_high=stored_high)
    _positive(c_q=c_q, i_d=i_d, i_band=i_band, vdd=vdd)
    if not stored_high:
        _positive(c_bl=c_bl, v_bl=v_bl)
    c_node = c_q if stored_high else c_q + c_bl
    tail = tail_limited(c_node, i_band, vdd, charge)
    if strike_peak(charge) <= i_d:
        return tail
    return max(drive_limited(c_q, c_bl, v_bl, i_d, i_band, vdd, stored_high, charge), tail)


#--- critical charge -------------------------------------------------------------

def critical_charge(c_node, vdd, i_d, t_flip, q_restore):
    """Qc = C_N VDD + I_D T_F + Q_R."""
    _positive(c_node=c_node, vdd=vdd, i_d=i_d, t_flip=t_flip)
    _check(q_restore=q_restore)
    return c_node * vdd + i_d * t_flip + q_restore


def fit_restore_charge(qc_measured, c_node, vdd, i_d, t_flip):
    """Q_R that makes the critical charge equal a measured one."""
    _positive(qc_measured=qc_measured)
    return qc_measured - critical_charge(c_node, vdd, i_d, t_flip, 0.0)


def corner_charges(blocks, qc_measured):
    """Q_R fitted by least squares over every corner with a measured Qc, and
    Qc predicted with it at each. blocks maps a corner to its (c_node, vdd,
    i_d, t_flip), qc_measured a corner to its bisected charge."""
    corners = [corner for corner in qc_measured if corner in blocks]
    if not corners or set(qc_measured) - set(blocks):
        raise ModelError(f"no block figures at {sorted(set(qc_measured) - set(blocks)) or 'any measured corner'}")
    # A constant term's least-squares value is the mean residual.
    q_restore = sum(fit_restore_charge(qc_measured[corner], *blocks[corner]) for corner in corners) / len(corners)
    return q_restore, {corner: critical_charge(*figures, q_restore) for corner, figures in blocks.items()}


#--- read error ------------------------------------------------------------------

def barrier_slope(tox=TOX, phi=PHI):
    """d ln R_P / d dtox at dtox = 0, with R_P = rp (1 + dtox) exp(alpha tox dtox)."""
    _positive(tox=tox, phi=phi)
    alpha = 2 * math.sqrt(2 * ELECTRON_MASS * ELEMENTARY * phi) * 2 * math.pi / PLANCK
    return 1 + alpha * tox


def junction_sigma(r_p=R_P, tmr=TMR, antiparallel=False, sigma_tmr=SIGMA_TMR, sigma_tox=SIGMA_TOX):
    """Sigma of one junction's resistance from the barrier and TMR spread."""
    _positive(r_p=r_p)
    _check(tmr=tmr, sigma_tmr=sigma_tmr, sigma_tox=sigma_tox)
    from_tox = r_p * barrier_slope() * sigma_tox
    if not antiparallel:
        return from_tox
    return math.hypot(from_tox * (1 + tmr), r_p * tmr * sigma_tmr)


def error_probability(r_low, r_high, sigma_offset, sigma_low=0.0, sigma_high=0.0):
    """Chance that the PCSA decides the wrong way between r_low and r_high.
    The offset is input-referred, in Ohm of load difference."""
    _positive(r_low=r_low, r_high=r_high)
    _check(sigma_offset=sigma_offset, sigma_low=sigma_low, sigma_high=sigma_high)
    if r_high <= r_low:
        raise ModelError("r_high must exceed r_low")
    sigma = math.sqrt(sigma_offset ** 2 + sigma_low ** 2 + sigma_high ** 2)
    if sigma <= 0:
        return 0.0
    return 0.5 * math.erfc((r_high - r_low) / (sigma * math.sqrt(2)))


def pair_error(sigma_offset, r_p=R_P, tmr=TMR):
    """Read error between a parallel and an antiparallel junction with spread."""
    r_ap = r_p * (1 + tmr)
    return error_probability(r_p, r_ap, sigma_offset,
                             junction_sigma(r_p, tmr, False), junction_sigma(r_p, tmr, True))


def read_error(r_low, r_high, offset_mean, sigma_offset, sigma_low=0.0, sigma_high=0.0):
    """Read error averaged over data 0 and 1 when the offset has a mean.
    A positive mean is an offset towards data 1, so it helps one data value
    and hurts the other."""
    _positive(r_low=r_low, r_high=r_high)
    _check(offset_mean=offset_mean, sigma_offset=sigma_offset, sigma_low=sigma_low, sigma_high=sigma_high)
    if r_high <= r_low:
        raise ModelError("r_high must exceed r_low")
    sigma = math.sqrt(sigma_offset ** 2 + sigma_low ** 2 + sigma_high ** 2)
    gap = r_high - r_low
    if sigma <= 0:
        return 0.5 * (float(offset_mean >= gap) + float(-offset_mean >= gap))
    def tail(margin):
        return 0.5 * math.erfc(margin / (sigma * math.sqrt(2)))
    return 0.5 * (tail(gap - offset_mean) + tail(gap + offset_mean))


def pair_read_error(offset_mean, sigma_offset, r_p=R_P, tmr=TMR):
    """read_error between a parallel and an antiparallel junction with spread."""
    r_ap = r_p * (1 + tmr)
    return read_error(r_p, r_ap, offset_mean, sigma_offset,
                      junction_sigma(r_p, tmr, False), junction_sigma(r_p, tmr, True))


def offset_sigma(offset, noise):
    """Offset and noise sigma in quadrature."""
    _check(offset=offset, noise=noise)
    return math.hypot(offset, noise)


def shot_noise_ohm(current, band, resistance=R_P):
    """Shot noise of the two read junctions, each carrying current, over band,
    as an input-referred load difference (dR = R dI / I)."""
    _positive(current=current, band=band, resistance=resistance)
    sigma_current = math.sqrt(2 * 2 * ELEMENTARY * current * band)
    return resistance * sigma_current / current


def sample_statistics(values):
    """Mean and sample sigma of a list of figures."""
    if len(values) < 2:
        raise ModelError(f"need at least two samples, got {len(values)}")
    _check(**{f"sample{index}": value for index, value in enumerate(values)})
    mean = sum(values) / len(values)
    variance = sum((value - mean) ** 2 for value in values) / (len(values) - 1)
    return mean, math.sqrt(variance)
