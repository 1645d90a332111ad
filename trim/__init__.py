from .procedure import (AXES, AXIS_NAMES, CODES, INJECTION_LIMIT, N_UT, RESET_CODE, CellTrim, Sequence, Trim,
                        check_readings, check_sequence, choose, nominal_step, parse_readings, positions, ratio,
                        shift, trim_cell, trim_code, trim_die)

__all__ = ["AXES", "AXIS_NAMES", "CODES", "INJECTION_LIMIT", "N_UT", "RESET_CODE", "CellTrim", "Sequence", "Trim",
           "check_readings", "check_sequence", "choose", "nominal_step", "parse_readings", "positions", "ratio",
           "shift", "trim_cell", "trim_code", "trim_die"]
