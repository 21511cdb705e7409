"""Taylor coefficients of one nfet_01v8 finger, fitted to ngspice sweeps at every corner."""

from .checks import (GM_LIMIT, check_gm, check_gm_rows, check_polynomial, gm_check, gm_points, polynomial_check,
                     read_polynomial, read_terminal_polynomial)
from .command import main
from .conditions import (AC_HZ, BULK_WINDOW_V, CACHE, DESIGN, DRAIN_WINDOW_V, LIMITS, LOCAL_POINTS, NOISE_HZ, ORDER,
                         WINDOW_V, Corner, Device, ExtractError, Span, corner, corners)
from .fits import (Fit, cascode_vx, charge_fit, charge_taylor, coefficients, local_fit, local_fit_2d, local_fit_3d,
                   operating_point, solve, terminal_taylor, terminal_terms)
from .ngspice import PROCESSES, SPICEINIT, across, check_log, read_raw
from .studies import STUDY_ORDERS, STUDY_WINDOWS_V, pick, study, worst_error
from .sweeps import (TERMINALS, GateColumn, Grid, Grid3, admittance, admittance_from_tables, drain_noise,
                     drain_noise_from_tables, gate_column_from_tables, gate_sweep, gate_sweep_line, grid, grid3_from_tables,
                     grid_from_table, small_signal, source_sweep, terminal_grid, terminal_grid_line)
