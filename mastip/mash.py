"""MASH 1-1 ratio modulator model."""

ACC_BITS = 16
ACC_MASK = (1 << ACC_BITS) - 1
LFSR_BITS = 23
LFSR_TAP = 18
LFSR_MASK = (1 << LFSR_BITS) - 1
DITHER_SEED = 0x2AAAAA
RESET_RATIO = 8


def mash_ratios(n_int, frac, frac_en=True, dither_en=False, cycles=3000):
    """Return the ratio register after each of `cycles` clock edges from reset.

    Matches rtl/mastip_mash.sv bit for bit, including the modulo-16 wrap of
    the ratio register.
    """
    if not 0 <= n_int <= 15:
        raise ValueError(f"n_int {n_int} outside 0..15")
    if not 0 <= frac <= ACC_MASK:
        raise ValueError(f"frac {frac} outside 0..{ACC_MASK}")

    lfsr = DITHER_SEED
    acc1 = 0
    acc2 = 0
    carry2_last = 0
    ratios = []

    for _ in range(cycles):
        # Evaluate the cascade on the current state
        dither = (lfsr >> (LFSR_BITS - 1)) & 1 if dither_en else 0
        sum1 = acc1 + frac + dither
        carry1 = sum1 >> ACC_BITS
        sum2 = acc2 + (sum1 & ACC_MASK)
        carry2 = sum2 >> ACC_BITS

        # Update every register on the clock edge
        feedback = ((lfsr >> (LFSR_BITS - 1)) ^ (lfsr >> (LFSR_TAP - 1))) & 1
        lfsr = ((lfsr << 1) | feedback) & LFSR_MASK
        if frac_en:
            ratios.append((n_int + carry1 + carry2 - carry2_last) & 0xF)
            acc1 = sum1 & ACC_MASK
            acc2 = sum2 & ACC_MASK
            carry2_last = carry2
        else:
            ratios.append(n_int)
            acc1 = acc2 = carry2_last = 0

    return ratios


def mash_offsets(n_int, frac, frac_en=True, dither_en=False, cycles=3000):
    """Return the signed modulator output y = ratio - n_int for each cycle."""
    offsets = []
    for ratio in mash_ratios(n_int, frac, frac_en, dither_en, cycles):
        offset = (ratio - n_int) & 0xF
        offsets.append(offset - 16 if offset >= 8 else offset)
    return offsets
