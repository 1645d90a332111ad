from .procedure import (CODES, N_UT, RESET_CODE, Trim, check_readings, offset, parse_readings,
                        positions, ratio, shift, trim_code)

__all__ = ["CODES", "N_UT", "RESET_CODE", "Trim", "check_readings", "offset", "parse_readings",
           "positions", "ratio", "shift", "trim_code"]
