from .procedure import (CODES, INJECTION_LIMIT, N_UT, RESET_CODE, Sequence, Trim, check_readings,
                        check_sequence, choose, nominal_step, parse_readings, positions, ratio,
                        shift, trim_code, trim_die)

__all__ = ["CODES", "INJECTION_LIMIT", "N_UT", "RESET_CODE", "Sequence", "Trim", "check_readings",
           "check_sequence", "choose", "nominal_step", "parse_readings", "positions", "ratio",
           "shift", "trim_code", "trim_die"]
