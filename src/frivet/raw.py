# ------------------------------------------------------------------------------
# raw.py    raw sweeps of one corner as read from the bench
# ------------------------------------------------------------------------------

from dataclasses import dataclass, field

import numpy as np

from frivet.corners import Corner

EDGES = ("rising", "falling")


@dataclass
class RawCorner:
    """Results of one corner deck. Every current is positive into the pad."""
    corner:       Corner
    rail:         float          # Vcc of the buffer at this corner, V
    pad_voltage:  np.ndarray     # I-V sweep grid, V
    i_low:        np.ndarray     # drive-low sweep, A
    i_high:       np.ndarray     # drive-high sweep, A
    i_hiz:        np.ndarray     # 3-stated sweep, A
    ac_bias:      np.ndarray     # pad bias of each admittance run, V
    ac_frequency: np.ndarray     # Hz
    ac_current:   np.ndarray     # complex, shape (bias, frequency), per 1 V of AC
    ramp_time:    np.ndarray     # charge check, s
    ramp_voltage: np.ndarray     # V
    ramp_current: np.ndarray     # A
    vt_time:      np.ndarray | None = None     # V-t runs, s from the input ramp's start
    vt_pad:       dict = field(default_factory=dict)  # (edge, fixture) to pad voltage, V
    folder:       str = ""                     # I-V run folder, for messages
    vt_folder:    str = ""                     # V-t run folder, for messages
