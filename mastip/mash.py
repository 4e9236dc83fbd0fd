"""MASH 1-1 ratio modulator model."""

ACC_BITS = 16
ACC_MASK = (1 << ACC_BITS) - 1
LFSR_BITS = 23
LFSR_TAP = 18
LFSR_MASK = (1 << LFSR_BITS) - 1
DITHER_SEED = 0x2AAAAA
RESET_RATIO = 8
RATIO_MIN = 4
RATIO_MAX = 15
CODE_LIMIT = 15


def mash_ratios(n_int, frac, frac_en=True, dither_en=False, cycles=3000, acc1=0, acc2=0, lfsr=DITHER_SEED,
                codes=False, cancel_en=True):
    """Return the ratio register after each of `cycles` clock edges from the first word loaded.

    Matches rtl/mastip_mash.sv bit for bit, including the clamp of the ratio
    register to the divider's range of 4 to 15. The second accumulator adds the registered first,
    so from reset the sequence is the plain cascade's one edge later, after one edge at n_int.
    acc1, acc2 and lfsr give another start state, with both delayed carries cleared as at reset.

    With codes, each entry is a (ratio, code) pair, the code being the signed cancellation code
    that the RTL presents beside that ratio: the rounded edge error of the ratio before it
    (cancel_code), zero in the integer setting or with cancel_en clear. cancel_en is taken as
    already through its synchronizer.
    """
    if not 0 <= n_int <= 15:
        raise ValueError(f"n_int {n_int} outside 0..15")
    if not 0 <= frac <= ACC_MASK:
        raise ValueError(f"frac {frac} outside 0..{ACC_MASK}")
    if not (0 <= acc1 <= ACC_MASK and 0 <= acc2 <= ACC_MASK):
        raise ValueError(f"accumulator start state {acc1}, {acc2} outside 0..{ACC_MASK}")
    if not 0 < lfsr <= LFSR_MASK:
        raise ValueError(f"lfsr start state {lfsr} outside 1..{LFSR_MASK}")

    carry1_last = carry2_last = 0
    code_next = 0
    ratios = []

    for _ in range(cycles):
        # Evaluate both stages on the current state, the second on the registered first
        dither = (lfsr >> (LFSR_BITS - 1)) & 1 if dither_en else 0
        sum1 = acc1 + frac + dither
        carry1 = sum1 >> ACC_BITS
        sum2 = acc2 + acc1
        carry2 = sum2 >> ACC_BITS

        # Round the edge error of the ratio being formed, carry2 - acc1 / 2^16
        code_now = cancel_code(carry2 * (ACC_MASK + 1) - acc1) if frac_en else 0
        code = code_next if cancel_en else 0

        # Update every register on the clock edge
        if frac_en:
            feedback = ((lfsr >> (LFSR_BITS - 1)) ^ (lfsr >> (LFSR_TAP - 1))) & 1
            lfsr = ((lfsr << 1) | feedback) & LFSR_MASK
            ratio = min(max(n_int + carry1_last + carry2 - carry2_last, RATIO_MIN), RATIO_MAX)
            acc1 = sum1 & ACC_MASK
            acc2 = sum2 & ACC_MASK
            carry1_last = carry1
            carry2_last = carry2
        else:
            ratio = max(n_int, RATIO_MIN)
            acc1 = acc2 = carry1_last = carry2_last = 0
        code_next = code_now
        ratios.append((ratio, code) if codes else ratio)

    return ratios


def mash_offsets(n_int, frac, frac_en=True, dither_en=False, cycles=3000):
    """Return the signed modulator output y = ratio - n_int for each cycle."""
    return [ratio - n_int for ratio in mash_ratios(n_int, frac, frac_en, dither_en, cycles)]


def dither_bits(cycles, dither_en=True, lfsr=DITHER_SEED):
    """The dither bit that each of `cycles` fractional cycles adds to the first accumulator."""
    bits = []
    for _ in range(cycles):
        bits.append((lfsr >> (LFSR_BITS - 1)) & 1 if dither_en else 0)
        feedback = ((lfsr >> (LFSR_BITS - 1)) ^ (lfsr >> (LFSR_TAP - 1))) & 1
        lfsr = ((lfsr << 1) | feedback) & LFSR_MASK
    return bits


def edge_error_units(ratios, n_int, frac, dithers):
    """Divider edge error after each ratio, in 1/65536 output periods, positive for a late edge.

    Entry t is the running sum of ratio - n_int - (frac + dither) / 65536 up to ratios[t], the
    error of the div_out edge that ratios[t] ends, from the first fractional ratio on. The
    registered carries reach the ratio one edge late, so the ratio loaded on edge t pairs with the
    input of the cycle before, and the first ratio (n_int, from clear accumulators) with none.
    The sum then equals e2[t] - e2[t + 1] of the second accumulator, within +-1.
    """
    if len(dithers) < len(ratios):
        raise ValueError(f"{len(dithers)} dither bits for {len(ratios)} ratios")
    scale = ACC_MASK + 1
    total, errors, previous = 0, [], 0
    for ratio, dither in zip(ratios, dithers):
        total += (ratio - n_int) * scale - previous
        errors.append(total)
        previous = frac + dither
    return errors


def edge_errors(ratios, n_int, frac, dithers):
    """edge_error_units in output periods."""
    return [units / (ACC_MASK + 1) for units in edge_error_units(ratios, n_int, frac, dithers)]


def cancel_code(units):
    """Signed code of an edge error given in 1/65536 output periods: round(16 phi), ties towards
    minus, clamped to +-15. The RTL's sign-magnitude form is (code < 0, abs(code))."""
    code = -((4096 - 2 * units) // 8192)
    return max(-CODE_LIMIT, min(CODE_LIMIT, code))


def expected_codes(ratios, n_int, frac, dithers):
    """The code that should be presented beside each ratio: that of the edge the ratio before it
    ends, since the cancel cell takes a code one edge before its ratio's edge; zero first."""
    errors = edge_error_units(ratios, n_int, frac, dithers)
    return [0] + [cancel_code(units) for units in errors[:-1]]


def code_bits(code):
    """The 5-bit sign-magnitude form of a signed code, sign in bit 4."""
    if not -CODE_LIMIT <= code <= CODE_LIMIT:
        raise ValueError(f"code {code} outside +-{CODE_LIMIT}")
    return (16 if code < 0 else 0) | abs(code)


def code_value(bits):
    """The signed code of a 5-bit sign-magnitude word; a negative zero is refused."""
    if not 0 <= bits <= 31 or bits == 16:
        raise ValueError(f"code word {bits} is not a sign-magnitude code")
    return -(bits & 15) if bits & 16 else bits
