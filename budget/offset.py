import math

# divider gain, vout = vref (1 + Rtop / Rbottom) with one unit above and two below
VOUT_PER_INPUT = 1.5
VREF = 0.8
SIGMA_LEVEL = 3.0

# kit mismatch coefficients, sigma of one device
AVT_NFET_01V8_LVT = 5.46e-3  # V um
AVT_PFET_01V8 = 5.86e-3  # V um
# The kit's nfet_01v8 scales its mismatch draw by its geometry factor below (1.10 at w=2 l=4), unlike the
# other two. Taken from the kit's model and checked on 600 devices of w=2 l=4 (1.28 mV against 1.31 mV).
AVT_NFET_01V8 = 3.356e-3  # V um
A_RES_HIGH_PO_BODY = 2.06e-2  # relative, um
A_RES_HIGH_PO_HEAD = 6.3e-2  # relative, over sqrt(w in um)


def sigma_vt(coefficient, width, length):
    return coefficient / math.sqrt(width * length)


def nfet_01v8_geometry(width, length):
    return (0.008 * 8 / length + 0.992) * (0.035 * 7 / width + 0.965) * (0.001 * 56 / (width * length) + 0.999)


def sigma_vt_nfet_01v8(width, length):
    return nfet_01v8_geometry(width, length) * sigma_vt(AVT_NFET_01V8, width, length)


def sigma_resistor(width, length, body, head, pieces=1):
    """Relative sigma of a res_high_po in series pieces, body and contact heads weighted by their share of R.

    Each piece's heads draw on their own, so the heads' sum varies as one head over sqrt(pieces).
    """
    total = body + head
    body_term = body / total * A_RES_HIGH_PO_BODY / math.sqrt(width * length)
    head_term = head / total * A_RES_HIGH_PO_HEAD / math.sqrt(width * pieces)
    return math.hypot(body_term, head_term)


def at_vout(input_volts, level=1.0):
    return VOUT_PER_INPUT * input_volts * level


# signed shifts, input-referred (positive raises fb and vout)

def pair_offset(vt_inp, vt_inn):
    return vt_inp - vt_inn


def mirror_current_error(delta_vt, delta_beta, delta_r, gmid_mirror, gm_r):
    """Relative excess of the output-side (xmo) current over the diode side (xmd).

    delta_vt is |VT| of xmo minus that of xmd, delta_beta and delta_r are the relative
    excess of xmo's beta and of xro over xrd. gmid_mirror stands for 2/Vov of the square law.
    """
    degeneration = 1.0 + gm_r
    return (delta_beta - gmid_mirror * delta_vt) / degeneration - gm_r / degeneration * delta_r


def mirror_offset(current_error, gmid_pair):
    # the diode side is inp, so extra current from xmo is balanced by inp sitting lower
    return -current_error / gmid_pair


def divider_shift(r_top, r_bottom1, r_bottom2, delta_top, delta_bottom1, delta_bottom2, vref=VREF):
    bottom = r_bottom1 + r_bottom2
    delta_bottom = (r_bottom1 * delta_bottom1 + r_bottom2 * delta_bottom2) / bottom
    return vref * r_top / bottom * (delta_top - delta_bottom)


# random sigmas, one sigma

def pair_sigma(sigma_inp, sigma_inn):
    return math.hypot(sigma_inp, sigma_inn)


# The kit draws no beta mismatch for the 1.8 V devices (its oxide term is commented out),
# so beta sigmas default to zero and the budget stays comparable with the kit's mismatch run.
def mirror_error_sigma(sigma_vt_diode, sigma_vt_output, sigma_r_diode, sigma_r_output, gmid_mirror, gm_r,
                       sigma_beta_diode=0.0, sigma_beta_output=0.0):
    degeneration = 1.0 + gm_r
    threshold = gmid_mirror * math.hypot(sigma_vt_diode, sigma_vt_output)
    beta = math.hypot(sigma_beta_diode, sigma_beta_output)
    resistor = gm_r * math.hypot(sigma_r_diode, sigma_r_output)
    return math.hypot(math.hypot(threshold, beta) / degeneration, resistor / degeneration)


def mirror_sigma(error_sigma, gmid_pair):
    return error_sigma / gmid_pair


def return_error_sigma(gm, sigma_vt_device, current=0.0, gm_r=0.0, sigma_r=0.0):
    """Current error of one bias source that returns current into a signal node, in A.

    A source resistor R divides the threshold term by 1 + gm R, and its own mismatch moves the current
    by gm R / (1 + gm R) of its relative error.
    """
    return math.hypot(gm * sigma_vt_device, gm_r * current * sigma_r) / (1.0 + gm_r)


def return_sigma(error_sigma, gm_pair):
    return error_sigma / gm_pair


# Every return is taken as an independent draw that moves the pair's balance once. That is conservative
# where a shared source moves copies on both sides of the pair, whose errors then partly cancel.
def returns_sigma(*sigmas):
    return math.sqrt(sum(sigma ** 2 for sigma in sigmas))


def divider_sigma(r_top, r_bottom1, r_bottom2, sigma_top, sigma_bottom1, sigma_bottom2, vref=VREF):
    bottom = r_bottom1 + r_bottom2
    return vref * r_top / bottom * math.sqrt(
        sigma_top ** 2 + (r_bottom1 * sigma_bottom1 / bottom) ** 2 + (r_bottom2 * sigma_bottom2 / bottom) ** 2
    )


# systematic

def load_regulation(gate_swing, gain_db):
    """Output shift over the load range, with the gate moved by gate_swing through an amplifier of gain_db."""
    return at_vout(gate_swing / 10 ** (gain_db / 20.0))


# sums at vout

def random_sum(*terms):
    return math.sqrt(sum(term ** 2 for term in terms))


def total_error(pair, mirror, returns, divider, systematic):
    return random_sum(pair, mirror, returns, divider) + systematic


def amplifier_sigma(pair_at_vout, mirror_at_vout, returns_at_vout, level=SIGMA_LEVEL):
    """Amplifier input offset sigma from the pair, mirror and current-return terms given at vout."""
    return random_sum(pair_at_vout, mirror_at_vout, returns_at_vout) / (VOUT_PER_INPUT * level)


# yield

def share_outside(limit, mean, sigma):
    """Share of a normal spread of this mean and sigma that falls outside +-limit."""
    values = (limit, mean, sigma)
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise ValueError(f"limit, mean and sigma must be finite numbers, not {values}")
    if sigma <= 0 or limit <= 0:
        raise ValueError(f"limit and sigma must be positive, not {limit} and {sigma}")
    # both tails from erfc, so a share of 1e-30 keeps its digits
    above = 0.5 * math.erfc((limit - mean) / (sigma * math.sqrt(2)))
    below = 0.5 * math.erfc((limit + mean) / (sigma * math.sqrt(2)))
    return above + below


def share_within(limit, mean, sigma):
    return 1.0 - share_outside(limit, mean, sigma)
