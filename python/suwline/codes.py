"""Coarse code table of the delay line"""

# Delay step of each coarse bit, ps
BIT_STEPS_PS = {"B1": 11.0, "B2": 22.0, "B3": 22.0}

# Coarse delay of each code, written B1 B2 B3, ps
CODE_TABLE_PS = {
    "000": 0.0,
    "100": 11.0,
    "010": 22.0,
    "001": 22.0,
    "110": 33.0,
    "101": 33.0,
    "011": 44.0,
    "111": 55.0,
}


class CodeError(ValueError):
    pass


def code_delay_ps(code):
    """Sum the steps of the bits that a code sets."""
    if not isinstance(code, str) or len(code) != len(BIT_STEPS_PS) or set(code) - {"0", "1"}:
        raise CodeError(f"coarse code {code!r} is not three bits B1 B2 B3 such as 011")
    return sum(step for bit, step in zip(code, BIT_STEPS_PS.values()) if bit == "1")
