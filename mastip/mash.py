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


def mash_ratios(n_int, frac, frac_en=True, dither_en=False, cycles=3000, acc1=0, acc2=0, lfsr=DITHER_SEED):
    """Return the ratio register after each of `cycles` clock edges from the first word loaded.

    Matches rtl/mastip_mash.sv bit for bit, including the clamp of the ratio
    register to the divider's range of 4 to 15. The second accumulator adds the registered first,
    so from reset the sequence is the plain cascade's one edge later, after one edge at n_int.
    acc1, acc2 and lfsr give another start state, with both delayed carries cleared as at reset.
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
    ratios = []

    for _ in range(cycles):
        # Evaluate both stages on the current state, the second on the registered first
        dither = (lfsr >> (LFSR_BITS - 1)) & 1 if dither_en else 0
        sum1 = acc1 + frac + dither
        carry1 = sum1 >> ACC_BITS
        sum2 = acc2 + acc1
        carry2 = sum2 >> ACC_BITS

        # Update every register on the clock edge
        if frac_en:
            feedback = ((lfsr >> (LFSR_BITS - 1)) ^ (lfsr >> (LFSR_TAP - 1))) & 1
            lfsr = ((lfsr << 1) | feedback) & LFSR_MASK
            ratios.append(min(max(n_int + carry1_last + carry2 - carry2_last, RATIO_MIN), RATIO_MAX))
            acc1 = sum1 & ACC_MASK
            acc2 = sum2 & ACC_MASK
            carry1_last = carry1
            carry2_last = carry2
        else:
            ratios.append(max(n_int, RATIO_MIN))
            acc1 = acc2 = carry1_last = carry2_last = 0

    return ratios


def mash_offsets(n_int, frac, frac_en=True, dither_en=False, cycles=3000):
    """Return the signed modulator output y = ratio - n_int for each cycle."""
    return [ratio - n_int for ratio in mash_ratios(n_int, frac, frac_en, dither_en, cycles)]
