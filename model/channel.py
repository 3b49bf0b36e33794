#!/usr/bin/env python3
"""Channels of the slice: three coupled RLGC ladders with skin and dielectric loss.

`chan_long` (package section, board trace, package section; 10 dB through loss at 8 GHz) and
`chan_short` (package section to package section; 3 dB at 8 GHz) are written as ngspice
subcircuits with ports `near far n1_near n1_far n2_near n2_far gnd`: the victim (`near` -> `far`)
and its two neighbours, neighbour 1 on one side and neighbour 2 on the other.

    make channels          i.e.  .venv/bin/python model/channel.py --out build/channels
                           (the committed copies in channels/ are compared with those by
                           signoff's [[rebuilt]]; copy them over after a change here)
    .venv/bin/python model/channel.py --plot docs/img/channel_loss.png
    .venv/bin/python model/channel.py --report        (loss, impedance, delay, 16 Gb/s cursors)

Structure of one channel (each of the three lines):

    port --+-- [section 1] -- [section 2] -- ... -- [section N] --+-- port
           |                                                      |
         C_pad                                                  C_pad        (pad plus ESD, 200 fF)

One section is M = cells_per_section (4) LC cells of t_d (at most cell_ps_max, 4 ps) in cascade.
A cell is an L-section: series L_0 (coupled by K = L_m / L_0), then at its output node C_g to gnd
and C_m to each adjacent line. The first cell of a section also carries the whole section's loss:

    series:  R_dc -- (R_s1 || L_s1) -- ... -- (R_sn || L_sn) -- L_0     (n_s = 3 skin blocks)
    shunt:   C_g, C_m, and n_d branches (R_dj + C_dj) to gnd            (n_d = 3 dielectric branches)

  The LC cells keep the ladder's dispersion that of 4 ps cells (group delay 0.5 % long at 8 GHz);
  the loss networks, which hold most of the equations, come once every 16 ps of line. Equations
  per line and section: 1 + 2 n_s + n_d + 2 M = 18 (chan_long: 63 sections, 3402 equations in all;
  with a loss network in every 4 ps cell and 5 + 5 branches it was 13,446). Longer cells were
  tried and refused: 8 ps L-sections with a loss network each (3 + 2 branches, 4125 equations) delay 8 GHz by
  2 % (20 ps over chan_long), which nearly doubles its pulse's pre-cursor (0.047 -> 0.085 of the
  DC swing) and cuts its first post-cursor (0.157 -> 0.114).
* Skin effect. Each block R_sk || L_sk is inductive below its corner f_k = R_sk / (2 pi L_sk) and
  resistive above it. The R_sk are fitted (least squares, `skin_blocks`) so that the blocks'
  summed resistance grows as sqrt(f) over FIT_BAND_HZ (0.1..20 GHz); their reactance, the internal
  inductance, then falls with frequency as that of a conductor's surface impedance does.
* Dielectric loss. Each branch R_dj + C_dj conducts 1/R_dj above its corner f_j = 1/(2 pi R_dj C_dj).
  The 1/R_dj are fitted (`dielectric_branches`) so that the shunt conductance grows as
  omega C tan(delta) over the same band; the capacitance then falls slowly with frequency, as a
  causal dielectric's does.
* Coupling, normalised as the field's crosstalk coefficients are: to the self terms of the
  lines' inductance and capacitance matrices (Hall and Heck, "Advanced Signal Integrity for
  High-Speed Digital Designs", the chapter on crosstalk; Bogatin, "Signal and Power Integrity -
  Simplified", the chapter on crosstalk). Inductive: k_L = L_12 / sqrt(L_11 L_22) = L_m / L_0 =
  0.08 between the victim's L_0 and each neighbour's (the two neighbours are a pitch further apart
  and not coupled to each other). Capacitive: k_C = C_12 / sqrt(C_11 C_22) = C_m / C_t = 0.08 per
  neighbour, with C_t = C_g + 2 C_m the whole self capacitance of a line (to ground plus every
  mutual), so C_m = k_C C_t and C_g = (1 - 2 k_C) C_t. Each neighbour has the same self
  capacitance: C_g + C_m to gnd (its own ground capacitance plus the mutual to its own outer
  neighbour, which is not modelled and taken as quiet) and C_m to the victim. All three lines are
  therefore 40 ohm lines of the same delay. Near-end crosstalk goes with (k_C + k_L) / 4 and
  far-end crosstalk with (k_C - k_L) / 2: with k_C = k_L the line is homogeneous, as a stripline
  is (both segments below are striplines), and its far-end crosstalk is the small residue of the
  loss and the pads. Until this normalisation the model set C_m = 0.08 C_g, i.e. k_C = 0.069,
  k_C - k_L = -0.011: a microstrip's far-end crosstalk (chan_long at 8 GHz: -19.9 dB against
  about -39 dB now; docs/failures.md).
* Impedance and delay. At f_z0 each section's effective inductance M L_0 + X_skin / omega equals
  M Z0 t_d and its effective capacitance M C_t + B_diel / omega equals M t_d / Z0 (see
  `design_section`), so each line is a Z0 = 40 ohm line of delay M t_d a section with its
  neighbours quiet. The skin blocks' internal inductance raises the impedance at low frequency
  (the package's most: +2.5 % at 1 GHz, -1.8 % at 8 GHz); f_z0 = 2 GHz centres that spread on
  40 ohm. `section_z0` gives sqrt(Z_sc Z_oc) of one section. t_d is at most 4 ps (cell cutoff
  1 / (pi t_d) = 80 GHz, ten times 8 GHz).
* Loss. The through loss is |S21| of the whole subcircuit, pads included, in a 40 ohm reference with
  the neighbours terminated in 40 ohm at both ends. `design_channels` scales the package's
  skin-effect resistance until chan_short meets its loss at 8 GHz, then, with that package, the
  board's until chan_long meets its own (bisection on `channel_sparams`).
* Not modelled: no pad series inductance or resistance is added. The flip-chip bump's 20 to 50 pH
  is j1 to j2.5 ohm at 8 GHz against 40 ohm, and leaving it out keeps each port the pad node where
  the driver and the termination attach. The ball and via transitions between package and board
  are taken as matched (their inductance and pad capacitance folded into the 40 ohm line), with no
  via stub. Also left out: the dielectric loss of the mutual capacitance (the line's whole loss is
  lumped to gnd) and any skew between the lines.

The channels are outside the IP: no element scales with res_scale or cap_scale. Plain R, L, C and K
elements only (no LTRA, TXL or CPL: LTRA stalls here and TXL/CPL give no valid ac).

For the statistical model: `channel_sparams` (the ladder's 6-port S-parameters: the ABCD matrix of
each section, turned into S-matrices and cascaded by star products; an scikit-rf Network),
`transfer` (a port-to-port voltage transfer for any source and terminations), `port_response` and
`pulse_response` (a pulse of one UI through a source resistance to a termination, by an inverse
FFT of the transfer) and `dc_gain`. `loss_db_at`, `main_cursor` and `cursors` are the measurements.
"""
import argparse
import copy
import math
import pathlib
import sys
import tomllib
from dataclasses import dataclass

import numpy as np
import skrf

GENERATOR = ".venv/bin/python model/channel.py --out build/channels"
PLOT_COMMAND = ".venv/bin/python model/channel.py --plot docs/img/channel_loss.png"

# Port order of the generated subcircuits, and of every S-matrix here.
PORTS = ("near", "far", "n1_near", "n1_far", "n2_near", "n2_far")
UI16 = 62.5e-12                  # one UI at 16 Gb/s
LINES = ("v", "a", "b")          # victim, neighbour 1, neighbour 2 (node and element prefixes)

# ---------------------------------------------------------------------------------------------
# Parameters. Every key is required (a --params file gives the whole set); see check_params.
# Package trace: 30 um x 15 um copper stripline in build-up film, 15 mm from bump to ball;
#   R_dc = rho_Cu / A = 0.038 ohm/mm; the surface resistance at 8 GHz, sqrt(pi f mu0 rho_Cu) =
#   0.023 ohm/sq, over both faces of a 30 um trace with edge crowding (x1.3) and the plane return
#   (x1.2) gives about 0.6 ohm/mm; eps_eff 3.6 gives 6.3 ps/mm; film tan(delta) 0.010.
# Board trace: 100 um x 18 um stripline in an FR-4 class laminate, eps_r 4.0 (6.67 ps/mm),
#   tan(delta) 0.020; R_dc 0.0096 ohm/mm; 0.25 ohm/mm at 8 GHz with foil roughness (about x1.4).
# The fit of design_channels scales rac_ohm_mm of the package (short channel) and of the board
# (long channel) so the losses at f_loss_ghz are met exactly; the scales are printed in the files.
DEFAULTS = {
    "z0_ohm": 40.0,              # line impedance, and the S-parameter reference
    "k_ind": 0.08,               # L_m / L_0 to each neighbour
    "k_cap": 0.08,               # C_m / C_t to each neighbour (C_t = C_g + 2 C_m)
    "c_pad_ff": 200.0,           # pad plus ESD, each end of each line
    "cell_ps_max": 4.0,          # longest delay of one LC cell (cutoff 1 / (pi t_d) = 80 GHz)
    "cells_per_section": 4,      # LC cells a section; its loss networks sit in its first cell
    "f_loss_ghz": 8.0,           # frequency of the loss targets (Nyquist of 16 Gb/s)
    "f_z0_ghz": 2.0,             # frequency at which L_eff and C_eff set Z0 and delay
    "long_loss_db": 10.0,
    "short_loss_db": 3.0,
    "skin_corners_ghz": [0.125, 1.25, 12.5],     # 3 R-L blocks, fitted over FIT_BAND_HZ
    "diel_corners_ghz": [0.16, 1.6, 16.0],       # 3 R-C branches, fitted over FIT_BAND_HZ
    "pkg": {"length_mm": 15.0, "delay_ps_mm": 6.3, "rdc_ohm_mm": 0.038,
            "rac_ohm_mm": 0.6, "tand": 0.010},
    "brd": {"length_mm": 120.0, "delay_ps_mm": 6.67, "rdc_ohm_mm": 0.0096,
            "rac_ohm_mm": 0.25, "tand": 0.020},
}
SEGMENT_KEYS = ("length_mm", "delay_ps_mm", "rdc_ohm_mm", "rac_ohm_mm", "tand")
CHANNEL_NOTES = {
    "chan_long": "a board trace between two packages: package, board trace, package",
    "chan_short": "package to package: the two package sections joined at their balls (packages"
                  " side by side, the short board hop folded into their length)",
}
SEGMENT_NOTES = {
    "pkg": "package trace, 30 um x 15 um copper stripline in build-up film, bump to ball",
    "brd": "board trace, 100 um x 18 um copper stripline in an FR-4 class laminate",
}
# Which segments make up each channel, and which segment's rac_ohm_mm its loss fit scales.
LAYOUT = {
    "chan_short": (("pkg", "pkg"), "pkg", "short_loss_db"),
    "chan_long": (("pkg", "brd", "pkg"), "brd", "long_loss_db"),
}


def _number(name, x, lo=0.0, hi=math.inf, lo_open=True):
    """One parameter value: a real number (not a bool or string), finite, inside (lo, hi)."""
    if isinstance(x, bool) or not isinstance(x, (int, float)):
        raise ValueError(f"channel parameter {name}: {x!r} is not a number")
    x = float(x)
    if not math.isfinite(x) or x >= hi or x < lo or (lo_open and x == lo):
        raise ValueError(f"channel parameter {name}: {x!r} is outside ({lo}, {hi})")
    return x


def _corners(name, xs):
    """Corner frequencies: at least two, increasing in one geometric ratio (rho)."""
    if not isinstance(xs, list) or len(xs) < 2:
        raise ValueError(f"channel parameter {name}: needs a list of at least two frequencies")
    xs = [_number(f"{name}[{i}]", x) for i, x in enumerate(xs)]
    rho = xs[1] / xs[0]
    if rho <= 1.5:
        raise ValueError(f"channel parameter {name}: ratio {rho:g} is not above 1.5")
    for i in range(1, len(xs)):
        if abs(xs[i] / xs[i - 1] / rho - 1.0) > 1e-9:
            raise ValueError(f"channel parameter {name}: not one geometric series")
    return xs


def check_params(p):
    """Validate a whole parameter set; return a normalised copy or raise ValueError.

    Every key of DEFAULTS must be present, no other key may be, and each value must be a finite
    number in its range (coupling below 0.5, tan(delta) below 0.1, cell delay below 10 ps,
    cells_per_section a whole number from 1 to 16).
    """
    if not isinstance(p, dict):
        raise ValueError("channel parameters: not a table")
    missing = sorted(set(DEFAULTS) - set(p))
    unknown = sorted(set(p) - set(DEFAULTS))
    if missing or unknown:
        raise ValueError(f"channel parameters: missing {missing}, unknown {unknown}")
    q = {}
    for key in ("z0_ohm", "c_pad_ff", "f_loss_ghz", "f_z0_ghz", "long_loss_db", "short_loss_db"):
        q[key] = _number(key, p[key])
    q["k_ind"] = _number("k_ind", p["k_ind"], hi=0.5)
    q["k_cap"] = _number("k_cap", p["k_cap"], hi=0.5)
    q["cell_ps_max"] = _number("cell_ps_max", p["cell_ps_max"], hi=10.0)
    m = p["cells_per_section"]
    if isinstance(m, bool) or not isinstance(m, int) or not 1 <= m <= 16:
        raise ValueError(f"channel parameter cells_per_section: {m!r} is not a whole number 1..16")
    q["cells_per_section"] = m
    q["skin_corners_ghz"] = _corners("skin_corners_ghz", p["skin_corners_ghz"])
    q["diel_corners_ghz"] = _corners("diel_corners_ghz", p["diel_corners_ghz"])
    for seg in ("pkg", "brd"):
        s = p[seg]
        if not isinstance(s, dict):
            raise ValueError(f"channel parameter {seg}: not a table")
        missing = sorted(set(SEGMENT_KEYS) - set(s))
        unknown = sorted(set(s) - set(SEGMENT_KEYS))
        if missing or unknown:
            raise ValueError(f"channel parameter {seg}: missing {missing}, unknown {unknown}")
        q[seg] = {k: _number(f"{seg}.{k}", s[k], hi=(0.1 if k == "tand" else math.inf))
                  for k in SEGMENT_KEYS}
    return q


def load_params(path=None):
    """The parameter set: DEFAULTS, or a whole set read from a TOML file; validated."""
    if path is None:
        return check_params(copy.deepcopy(DEFAULTS))
    try:
        with open(path, "rb") as fh:
            p = tomllib.load(fh)
    except tomllib.TOMLDecodeError as e:
        raise ValueError(f"channel parameters {path}: {e}") from e
    return check_params(p)


# ---------------------------------------------------------------------------------------------
# Loss networks

# Band over which the skin blocks and dielectric branches are fitted (Hz), and its points.
FIT_BAND_HZ = (0.1e9, 20e9)
FIT_POINTS = 121


def _fit_real_parts(basis, target, who):
    """Non-negative weights c minimising sum_f ((Re(basis(f)) c - target(f)) / sqrt(target(f)))^2.

    The weight 1 / sqrt(target) lies between an absolute fit (which neglects the low band) and a
    relative one (which spends the few elements on the low band, where the loss is small). Raises
    if a weight comes out zero or negative: the corners do not suit the band.
    """
    w = 1.0 / np.sqrt(target)
    c, *_ = np.linalg.lstsq(basis.real * w[:, None], target * w, rcond=None)
    if np.any(c <= 0):
        raise ValueError(f"channel parameter {who}: corners give a non-positive fitted element "
                         f"over {FIT_BAND_HZ[0] / 1e9:g}..{FIT_BAND_HZ[1] / 1e9:g} GHz")
    return c


def _fit_grid():
    return np.geomspace(FIT_BAND_HZ[0], FIT_BAND_HZ[1], FIT_POINTS)


def skin_blocks(r_at_fref, f_ref, corners):
    """R-L blocks (R_k, L_k) whose series resistance follows r_at_fref * sqrt(f / f_ref).

    Block k is R_k || L_k with L_k = R_k / (2 pi f_k), f_k its corner: its impedance is
    R_k j x / (1 + j x), x = f / f_k, inductive below f_k and resistive above. The R_k are the
    non-negative least-squares fit of the blocks' summed resistance sum_k R_k x^2 / (1 + x^2) to
    r_at_fref sqrt(f / f_ref) over FIT_BAND_HZ (see `_fit_real_parts`). The reactance is what this
    causal network gives with that resistance: an internal inductance falling with frequency, as
    that of a conductor's surface impedance (1 + j) sqrt(f) does.
    """
    f = _fit_grid()
    fk = np.asarray(corners, dtype=float)
    x = f[:, None] / fk[None, :]
    r = _fit_real_parts(1j * x / (1.0 + 1j * x), r_at_fref * np.sqrt(f / f_ref), "skin_corners_ghz")
    return [(float(rk), float(rk / (2.0 * math.pi * c))) for rk, c in zip(r, fk)]


def dielectric_branches(c_line, tand, corners):
    """Series R-C branches (R_j, C_j) whose shunt conductance follows omega * c_line * tand.

    Branch j (corner f_j) conducts G_j j x / (1 + j x), x = f / f_j, G_j = 1 / R_j and
    C_j = G_j / (2 pi f_j): capacitive below f_j, resistive above. The G_j are the non-negative
    least-squares fit of the branches' summed conductance sum_j G_j x^2 / (1 + x^2) to
    2 pi f c_line tand over FIT_BAND_HZ (see `_fit_real_parts`); their susceptance adds a
    capacitance that falls slowly with frequency, as a causal dielectric's does.
    """
    f = _fit_grid()
    fj = np.asarray(corners, dtype=float)
    x = f[:, None] / fj[None, :]
    basis = 1j * x / (1.0 + 1j * x)
    # fit in units of the conductance at the top corner, so the numbers are of order one
    g0 = 2.0 * math.pi * fj[-1] * c_line * tand
    g = g0 * _fit_real_parts(basis, 2.0 * math.pi * f * c_line * tand / g0, "diel_corners_ghz")
    return [(float(1.0 / gj), float(gj / (2.0 * math.pi * c))) for gj, c in zip(g, fj)]


def skin_impedance(blocks, f):
    """Series impedance of the R-L blocks: sum_k R_k j omega L_k / (R_k + j omega L_k)."""
    jw = 2j * np.pi * np.asarray(f, dtype=float)
    return sum(r * jw * l / (r + jw * l) for r, l in blocks)


def dielectric_admittance(branches, f):
    """Shunt admittance of the R-C branches: sum_j j omega C_j / (1 + j omega R_j C_j)."""
    jw = 2j * np.pi * np.asarray(f, dtype=float)
    return sum(jw * c / (1.0 + jw * r * c) for r, c in branches)


# ---------------------------------------------------------------------------------------------
# Sections and channels

def _r6(x):
    """Round to 6 significant digits: the netlist's precision, so the files do not depend on the
    last bits of a floating-point result."""
    return float(f"{x:.6g}")


@dataclass(frozen=True)
class Section:
    """Element values of one section of one segment (per line; the same for all three lines).

    A section is `cells` LC cells (L-sections: series L_0, then shunt C_t) in cascade. Its first
    cell also carries the whole section's loss: R_dc and the skin blocks in series, the dielectric
    branches in shunt. Lumping the loss of 16 ps of line into one cell costs nothing in band (a
    section's R at 8 GHz is about 1 ohm against 40 ohm), while the loss networks, not the LC cells,
    hold most of the circuit's equations.
    """
    name: str
    count: int            # sections in the segment
    cells: int            # LC cells in a section
    td: float             # design delay of one cell, s
    rdc: float            # series DC resistance of the section, ohm
    skin: tuple           # ((R_k, L_k), ...) series R||L blocks of the section
    l0: float             # series external inductance of each cell, H (coupled by k_ind)
    ct: float             # total line capacitance of each cell at high frequency, F
    cg: float             # victim's capacitance to gnd of each cell, F
    cm: float             # mutual capacitance to each neighbour of each cell, F
    k_ind: float
    diel: tuple           # ((R_j, C_j), ...) shunt branches to gnd of the section, per line
    scale: float          # factor applied to the segment's rac_ohm_mm by the loss fit
    length_mm: float
    rac_mm: float         # skin-effect resistance per mm at f_loss after the fit, ohm/mm
    tand: float
    skin_corners: tuple   # GHz
    diel_corners: tuple   # GHz

    @property
    def delay(self):
        """Design delay of the section: cells x t_d."""
        return self.cells * self.td

    def series_z(self, f):
        """Self impedance of one line's series branch in the first cell: R_dc + Z_skin + j omega L_0."""
        return self.rdc + skin_impedance(self.skin, f) + 2j * np.pi * np.asarray(f) * self.l0

    def shunt_y(self, f):
        """One line's shunt admittance in the first cell, neighbours grounded: j omega C_t + Y_diel."""
        return 2j * np.pi * np.asarray(f) * self.ct + dielectric_admittance(self.diel, f)


def design_section(name, seg, p, scale):
    """Element values of the sections of segment `seg` (a dict of SEGMENT_KEYS).

    With M = cells_per_section: N = ceil(length * delay / (M cell_ps_max)) sections of M cells of
    t_d = length * delay / (N M). Per section (dl = length / N): R_dc = rdc_ohm_mm * dl, skin
    blocks for scale * rac_ohm_mm * dl at f_loss, dielectric branches for tan(delta) on M C_t.
    Each cell has L_0 = Z0 t_d - Im(Z_skin(f_z0)) / (M omega_z0) and
    C_t = (t_d / Z0) / (1 + Im(y_diel(f_z0)) / omega_z0) (y_diel the dielectric admittance per
    farad), so that at f_z0 the section's effective inductance is M Z0 t_d and its effective
    capacitance M t_d / Z0. C_m = k_C C_t, C_g = C_t - 2 C_m (the module text).
    """
    z0 = p["z0_ohm"]
    m = p["cells_per_section"]
    delay = seg["length_mm"] * seg["delay_ps_mm"] * 1e-12
    n = max(1, math.ceil(delay / (m * p["cell_ps_max"] * 1e-12) - 1e-9))
    td = delay / (n * m)
    dl = seg["length_mm"] / n
    f_loss = p["f_loss_ghz"] * 1e9
    f_z0 = p["f_z0_ghz"] * 1e9
    w_z0 = 2.0 * math.pi * f_z0
    skin = tuple((_r6(r), _r6(l)) for r, l in
                 skin_blocks(scale * seg["rac_ohm_mm"] * dl, f_loss,
                             [c * 1e9 for c in p["skin_corners_ghz"]]))
    l0 = z0 * td - float(np.imag(skin_impedance(skin, f_z0))) / (m * w_z0)
    if l0 <= 0:
        raise ValueError(f"{name}: skin-effect reactance exceeds Z0 t_d at f_z0")
    unit = dielectric_branches(1.0, seg["tand"], [c * 1e9 for c in p["diel_corners_ghz"]])
    b_unit = float(np.imag(dielectric_admittance(unit, f_z0))) / w_z0
    ct = (td / z0) / (1.0 + b_unit)
    diel = tuple((_r6(r), _r6(c)) for r, c in
                 dielectric_branches(m * ct, seg["tand"], [c * 1e9 for c in p["diel_corners_ghz"]]))
    cm = p["k_cap"] * ct
    cg = ct - 2.0 * cm
    return Section(name=name, count=n, cells=m, td=td, rdc=_r6(seg["rdc_ohm_mm"] * dl), skin=skin,
                   l0=_r6(l0), ct=_r6(ct), cg=_r6(cg), cm=_r6(cm), k_ind=p["k_ind"], diel=diel,
                   scale=scale, length_mm=seg["length_mm"],
                   rac_mm=scale * seg["rac_ohm_mm"], tand=seg["tand"],
                   skin_corners=tuple(p["skin_corners_ghz"]),
                   diel_corners=tuple(p["diel_corners_ghz"]))


@dataclass(frozen=True)
class Channel:
    """A channel: its cascade of sections, its pads and its reference impedance."""
    name: str
    sections: tuple       # Section, in order from near to far (a segment may repeat)
    c_pad: float          # F, each end of each line
    z0: float
    loss_target_db: float
    f_loss: float

    @property
    def delay(self):
        """Design delay of the ladder: the sum of its sections' t_d (pads excluded)."""
        return sum(s.count * s.delay for s in self.sections)


def _build(name, p, scales):
    segs, _, target = LAYOUT[name]
    secs = tuple(design_section(s, p[s], p, scales[s]) for s in segs)
    return Channel(name=name, sections=secs, c_pad=p["c_pad_ff"] * 1e-15, z0=p["z0_ohm"],
                   loss_target_db=p[target], f_loss=p["f_loss_ghz"] * 1e9)


def _fit_scale(name, p, scales, tuned):
    """Bisection on the tuned segment's rac scale until |S21(f_loss)| of `name` meets its target;
    a fixed 60 steps, the result rounded to 5 significant digits."""
    target = p[LAYOUT[name][2]]
    f = np.array([p["f_loss_ghz"] * 1e9])

    def loss(s):
        sc = dict(scales, **{tuned: s})
        ch = _build(name, p, sc)
        return loss_db_at(f, channel_sparams(ch, f, network=False)[:, 1, 0], f[0])

    lo, hi = 1e-2, 4.0
    if not loss(lo) < target < loss(hi):
        raise ValueError(f"{name}: loss target {target} dB cannot be met by scaling {tuned}")
    for _ in range(60):
        mid = math.sqrt(lo * hi)
        if loss(mid) < target:
            lo = mid
        else:
            hi = mid
    return float(f"{math.sqrt(lo * hi):.5g}")


def design_channels(p=None):
    """Both channels from a parameter set: {'chan_short': Channel, 'chan_long': Channel}.

    The package's rac scale is fitted on chan_short (package to package), then the board's on
    chan_long with that package.
    """
    p = load_params() if p is None else check_params(p)
    scales = {"pkg": 1.0, "brd": 1.0}
    scales["pkg"] = _fit_scale("chan_short", p, scales, "pkg")
    scales["brd"] = _fit_scale("chan_long", p, scales, "brd")
    return {name: _build(name, p, scales) for name in ("chan_short", "chan_long")}


# ---------------------------------------------------------------------------------------------
# S-parameters (3 conductors: 6 x 6 matrices, near side [v, a, b], far side the same)

_IDX = (0, 3, 1, 4, 2, 5)   # PORTS order in terms of the ABCD ordering [v_n, a_n, b_n, v_f, a_f, b_f]
_COUPLED = np.array([[0.0, 1.0, 1.0], [1.0, 0.0, 0.0], [1.0, 0.0, 0.0]])  # victim to each neighbour


def _cell_abcd(z_self, y_self, sec, f):
    """ABCD matrix (F, 6, 6) of one L-cell of three lines: series Z (3 x 3), then shunt Y (3 x 3).

    Z = Z_self I + j omega K L_0 M and Y = Y_self I - j omega C_m M, with M the victim-neighbour
    incidence (no neighbour-neighbour terms); T = [[I + Z Y, Z], [Y, I]].
    """
    jw = 2j * np.pi * f[:, None, None]
    eye = np.eye(3)
    z = z_self[:, None, None] * eye + jw * sec.k_ind * sec.l0 * _COUPLED
    y = y_self[:, None, None] * eye - jw * sec.cm * _COUPLED
    t = np.empty((f.size, 6, 6), dtype=complex)
    t[:, :3, :3] = eye + z @ y
    t[:, :3, 3:] = z
    t[:, 3:, :3] = y
    t[:, 3:, 3:] = eye
    return t


def section_abcd(sec, f):
    """ABCD matrix (F, 6, 6) of one section: its first cell (with R_dc, the skin blocks and the
    dielectric branches), then cells - 1 lossless cells (j omega L_0, j omega C_t)."""
    f = np.asarray(f, dtype=float)
    jw = 2j * np.pi * f
    t = _cell_abcd(sec.series_z(f), sec.shunt_y(f), sec, f)
    if sec.cells > 1:
        t = t @ np.linalg.matrix_power(_cell_abcd(jw * sec.l0, jw * sec.ct, sec, f), sec.cells - 1)
    return t


def channel_abcd(ch, f, pads=True):
    """ABCD matrix (F, 6, 6) of the channel: pad, sections^count for each segment, pad."""
    f = np.asarray(f, dtype=float)
    t = np.broadcast_to(np.eye(6, dtype=complex), (f.size, 6, 6)).copy()
    for sec in ch.sections:
        t = t @ np.linalg.matrix_power(section_abcd(sec, f), sec.count)
    if pads:
        pad = np.broadcast_to(np.eye(6, dtype=complex), (f.size, 6, 6)).copy()
        pad[:, 3:, :3] = 2j * np.pi * f[:, None, None] * ch.c_pad * np.eye(3)
        t = pad @ t @ pad
    return t


def abcd_to_s(t, z0):
    """S-matrix (F, 2n, 2n) in a real reference z0 from an ABCD matrix (F, 2n, 2n).

    With V1 = A V2 + B I2, I1 = C V2 + D I2 (I2 leaving) and waves a = (V + z0 I_in) / 2,
    b = (V - z0 I_in) / 2: P = A + B/z0 + z0 C + D, Q = A - B/z0 + z0 C - D,
    R = A + B/z0 - z0 C - D, U = A - B/z0 - z0 C + D, and
    S21 = 2 P^-1, S22 = -P^-1 Q, S11 = R P^-1, S12 = (U - R P^-1 Q) / 2.
    Use it on one section or a short cascade: in a long lossy one the terms of R and U grow as
    exp(alpha l) and their small differences are lost to rounding (channel_sparams therefore
    cascades S-matrices, see `star`).
    """
    n = t.shape[-1] // 2
    a, b, c, d = t[:, :n, :n], t[:, :n, n:], t[:, n:, :n], t[:, n:, n:]
    pm = a + b / z0 + z0 * c + d
    qm = a - b / z0 + z0 * c - d
    rm = a + b / z0 - z0 * c - d
    um = a - b / z0 - z0 * c + d
    pinv = np.linalg.inv(pm)
    s = np.empty_like(t)
    s[:, :n, :n] = rm @ pinv
    s[:, :n, n:] = (um - rm @ pinv @ qm) / 2.0
    s[:, n:, :n] = 2.0 * pinv
    s[:, n:, n:] = -pinv @ qm
    return s


def star(sa, sb):
    """Cascade of two 2n-ports, far side of sa to near side of sb (Redheffer star product):
    S11 = A11 + A12 (I - B11 A22)^-1 B11 A21,  S12 = A12 (I - B11 A22)^-1 B12,
    S21 = B21 (I - A22 B11)^-1 A21,            S22 = B22 + B21 (I - A22 B11)^-1 A22 B12.
    Every block is bounded by the passivity of both, so no term grows with the length."""
    n = sa.shape[-1] // 2
    a11, a12, a21, a22 = sa[:, :n, :n], sa[:, :n, n:], sa[:, n:, :n], sa[:, n:, n:]
    b11, b12, b21, b22 = sb[:, :n, :n], sb[:, :n, n:], sb[:, n:, :n], sb[:, n:, n:]
    eye = np.eye(n)
    m1 = np.linalg.inv(eye - b11 @ a22)
    m2 = np.linalg.inv(eye - a22 @ b11)
    s = np.empty_like(sa)
    s[:, :n, :n] = a11 + a12 @ m1 @ b11 @ a21
    s[:, :n, n:] = a12 @ m1 @ b12
    s[:, n:, :n] = b21 @ m2 @ a21
    s[:, n:, n:] = b22 + b21 @ m2 @ a22 @ b12
    return s


def star_power(s, count):
    """`count` equal sections in cascade, by repeated squaring of the star product."""
    out = None
    while count:
        if count & 1:
            out = s if out is None else star(out, s)
        count >>= 1
        if count:
            s = star(s, s)
    return out


def channel_sparams(ch, f, pads=True, network=True):
    """The channel's 6-port S-parameters in its z0, ports in PORTS order.

    Each section's ABCD matrix (`section_abcd`) is turned into an S-matrix (`abcd_to_s`) and the
    sections, segments and pads are cascaded by star products. Returns an scikit-rf Network
    (network=True) or the (F, 6, 6) array. S[:, 1, 0] is the through transfer near -> far,
    S[:, 2, 0] the near-end and S[:, 3, 0] the far-end coupling from the victim to neighbour 1
    (equal, by reciprocity, to those from neighbour 1 to the victim).
    """
    f = np.asarray(f, dtype=float)
    s = None
    for sec in ch.sections:
        seg = star_power(abcd_to_s(section_abcd(sec, f), ch.z0), sec.count)
        s = seg if s is None else star(s, seg)
    if pads:
        pad = np.broadcast_to(np.eye(6, dtype=complex), (f.size, 6, 6)).copy()
        pad[:, 3:, :3] = 2j * np.pi * f[:, None, None] * ch.c_pad * np.eye(3)
        sp = abcd_to_s(pad, ch.z0)
        s = star(star(sp, s), sp)
    s = s[:, _IDX, :][:, :, _IDX]
    if not network:
        return s
    return skrf.Network(frequency=skrf.Frequency.from_f(f, unit="Hz"), s=s, z0=ch.z0,
                        name=ch.name, port_names=list(PORTS))


def transfer(s, z0, src_port, out_port, rs, terms):
    """Voltage transfer V(out_port) / V_source of a 6-port S (F, 6, 6) in reference z0.

    The source V_source sits behind rs at src_port; `terms` maps every port to its termination
    resistance (the source port's entry is rs; inf is an open end). With a = Gamma b + c,
    Gamma_i = (R_i - z0) / (R_i + z0) and c = V_source z0 / (z0 + rs) at the source port:
    (I - S Gamma) b = S c and V = a + b.
    """
    names = list(PORTS)
    if set(terms) != set(names):
        raise ValueError(f"transfer: terminations needed for exactly {names}")
    r = np.array([float(rs) if p == src_port else float(terms[p]) for p in names])
    if np.any(np.isnan(r)) or np.any(r < 0) or not np.isfinite(rs):
        raise ValueError("transfer: terminations must be numbers, not negative (inf: open)")
    with np.errstate(invalid="ignore"):
        gam = np.diag(np.where(np.isinf(r), 1.0, (r - z0) / (r + z0)))
    c = np.zeros(len(names), dtype=complex)
    c[names.index(src_port)] = z0 / (z0 + rs)
    lhs = np.eye(len(names)) - s @ gam
    b = np.linalg.solve(lhs, (s @ c)[..., None])[..., 0]
    v = b @ gam.T + c + b
    return v[:, names.index(out_port)]


def pulse_spectrum(f, ui, edge, t0):
    """Spectrum of a unit trapezoid pulse: 50 % width ui, linear edges of edge (0 to 100 %),
    centred at t0: ui sinc(f ui) sinc(f edge) exp(-j 2 pi f t0)."""
    return ui * np.sinc(f * ui) * np.sinc(f * edge) * np.exp(-2j * np.pi * f * t0)


def port_response(ch, src, out, rs, terms, ui, edge=0.0, t0=None, t_window=16e-9, dt=0.25e-12,
                  f_max=100e9):
    """Response at port `out` to a 1 V trapezoid pulse at `src` (behind rs), by inverse FFT.

    The pulse has 50 % width ui, linear edges of `edge` and its centre at t0 (default ui); every
    other port is terminated as `terms` gives (see `transfer`). With f_k = k / t_window up to
    f_max, v(n dt) = irfft(H(f_k) P(f_k)) / dt on a uniform grid of dt over t_window (periodic in
    t_window: keep the response inside it). Returns (t, v).
    """
    if not (ui > 0 and dt > 0 and t_window > 0 and f_max > 0 and edge >= 0 and rs >= 0):
        raise ValueError("port_response: ui, dt, t_window and f_max must be positive")
    t0 = ui if t0 is None else t0
    nt = int(round(t_window / dt))
    df = 1.0 / (nt * dt)
    f = np.arange(min(int(f_max / df), nt // 2) + 1) * df
    h = transfer(channel_sparams(ch, f, network=False), ch.z0, src, out, rs, terms)
    spec = np.zeros(nt // 2 + 1, dtype=complex)
    spec[:f.size] = h * pulse_spectrum(f, ui, edge, t0)
    return np.arange(nt) * dt, np.fft.irfft(spec, nt) / dt


def pulse_response(ch, ui, rs, rt, edge=0.0, t0=None, **kw):
    """Pulse response of the victim: a 1 V pulse of one ui (see `port_response`) at `near` behind
    rs, `far` terminated in rt, every neighbour port in z0. Its samples at whole UIs sum to
    `dc_gain(ch, rs, rt)`."""
    terms = {p: ch.z0 for p in PORTS}
    terms["far"] = rt
    return port_response(ch, "near", "far", rs, terms, ui, edge=edge, t0=t0, **kw)


def step_delay(ch, rs, rt):
    """Delay of the channel: the time at which the far end's response to a 1 V step at t = 0
    (behind rs, far end on rt, neighbours on z0) first crosses half its final value."""
    terms = {p: ch.z0 for p in PORTS}
    terms["far"] = rt
    t, v = port_response(ch, "near", "far", rs, terms, ui=6e-9, t0=3e-9)
    final = dc_gain(ch, rs, rt)
    if not (np.isfinite(final) and final > 0):
        raise ValueError(f"step_delay: no finite final value (rs {rs}, rt {rt})")
    above = v > 0.5 * final
    if not above.any():
        raise ValueError("step_delay: the far end never reaches half its final value")
    return float(t[np.argmax(above)])


def dc_gain(ch, rs, rt):
    """Final value of a unit step at the far end: rt / (rs + R_dc,total + rt)."""
    rdc = sum(s.count * s.rdc for s in ch.sections)
    return rt / (rs + rdc + rt)


# ---------------------------------------------------------------------------------------------
# Measurements (product code: tests/test_channel.py checks each on signals with known answers)

def _finite_1d(name, x):
    x = np.asarray(x)
    if x.ndim != 1 or x.size < 2:
        raise ValueError(f"{name}: needs a 1-D array of at least two points")
    if not np.all(np.isfinite(x)):
        raise ValueError(f"{name}: not finite")
    return x


def loss_db_at(f, s21, f0):
    """Through loss -20 log10 |S21| in dB at f0, linear in f between the two nearest points.

    f must increase strictly and bracket f0 (one point: f0 must be it); S21 may be complex.
    A loss is positive.
    """
    f = np.atleast_1d(np.asarray(f, dtype=float))
    s21 = np.atleast_1d(np.asarray(s21))
    if f.ndim != 1 or s21.shape != f.shape or f.size < 1:
        raise ValueError("loss_db_at: f and s21 must be 1-D and of one length")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(s21)) and np.isfinite(f0)):
        raise ValueError("loss_db_at: not finite")
    if np.any(np.diff(f) <= 0):
        raise ValueError("loss_db_at: f must increase strictly")
    if not f[0] <= f0 <= f[-1]:
        raise ValueError(f"loss_db_at: {f0:g} Hz is outside {f[0]:g}..{f[-1]:g} Hz")
    mag = np.abs(s21)
    if np.any(mag <= 0):
        raise ValueError("loss_db_at: |S21| must be positive")
    return float(np.interp(f0, f, -20.0 * np.log10(mag)))


def _uniform(t, v, who):
    t = _finite_1d(f"{who} t", np.asarray(t, dtype=float))
    v = _finite_1d(f"{who} v", np.asarray(v, dtype=float))
    if t.shape != v.shape:
        raise ValueError(f"{who}: t and v differ in length")
    d = np.diff(t)
    if np.any(d <= 0) or np.max(np.abs(d - d[0])) > 1e-6 * d[0]:
        raise ValueError(f"{who}: needs a uniform, increasing time step")
    return t, v


def main_cursor(t, v):
    """Main cursor of a pulse response: (time, value) of the sample of largest magnitude, with its
    sign (a negative pulse gives a negative cursor). Needs a uniform time step."""
    t, v = _uniform(t, v, "main_cursor")
    i = int(np.argmax(np.abs(v)))
    return float(t[i]), float(v[i])


def cursors(t, v, ui, n_pre=1, n_post=1):
    """Cursors of a pulse response at whole UIs from the main cursor's time.

    Returns {k: value} for k = -n_pre..n_post (k < 0 pre-cursors, 0 the main cursor, k > 0
    post-cursors), linear between samples; a cursor outside the record raises.
    """
    if not ui > 0:
        raise ValueError("cursors: ui must be positive")
    tm, _ = main_cursor(t, v)
    t = np.asarray(t, dtype=float)
    out = {}
    for k in range(-n_pre, n_post + 1):
        tk = tm + k * ui
        if not t[0] <= tk <= t[-1]:
            raise ValueError(f"cursors: cursor {k} at {tk:g} s is outside the record")
        out[k] = float(np.interp(tk, t, v))
    return out


# ---------------------------------------------------------------------------------------------
# Netlist

def _eng(x):
    """A value in ngspice's suffix notation with 6 significant digits (e.g. 160.02p, 1.25meg)."""
    if x == 0:
        return "0"
    for exp, suf in ((12, "t"), (9, "g"), (6, "meg"), (3, "k"), (0, ""), (-3, "m"), (-6, "u"),
                     (-9, "n"), (-12, "p"), (-15, "f")):
        if abs(x) >= 10.0 ** exp * (1 - 5e-7):
            break
    m = f"{x / 10.0 ** exp:.6g}"
    return m + suf


def _section_text(ch, sec, sub):
    """The .subckt of one section: its first cell with the loss networks, then the LC cells."""
    corners = lambda xs: ", ".join(f"{x:g}" for x in xs)
    r8 = sec.rdc + float(np.real(skin_impedance(sec.skin, ch.f_loss)))
    m = sec.cells
    lines = [
        f"* {sub}: one section of the {sec.name} segment ({sec.length_mm:g} mm in {sec.count} "
        f"sections of {m} LC cells of {sec.td * 1e12:.4g} ps;",
        f"* a cell's cutoff 1/(pi t_d) is {1e-9 / (math.pi * sec.td):.0f} GHz). Each cell is an"
        " L-section: series L_0 (coupled to each",
        "* neighbour's L_0 by K), then at its output node C_g to gnd (victim) or C_g + C_m (a"
        " neighbour: its mutual to its",
        "* own outer line, not modelled, taken to gnd) and C_m from the victim to each neighbour.",
        "* The first cell also carries the whole section's loss: in series before its L_0, R_dc"
        " and skin blocks R_sk || L_sk;",
        "* in shunt at its output node, dielectric branches R_dj + C_dj to gnd.",
        f"* Skin blocks: corners {corners(sec.skin_corners)} GHz, R_sk fitted so that R grows as"
        f" sqrt(f) over {FIT_BAND_HZ[0] / 1e9:g}..{FIT_BAND_HZ[1] / 1e9:g} GHz;",
        f"*   {sec.rac_mm:.4g} ohm/mm at {ch.f_loss / 1e9:g} GHz after the loss fit"
        f" (x{sec.scale:g}); R at {ch.f_loss / 1e9:g} GHz = {r8:.4g} ohm a section,"
        f" R_dc = {_eng(sec.rdc)} ohm.",
        f"* Dielectric branches: corners {corners(sec.diel_corners)} GHz, 1/R_dj fitted so that"
        f" G = omega C tan(delta) over the same band,",
        f"*   C = {m} C_t (the section's), tan(delta) = {sec.tand:g}.",
        f"* L_0 = Z0 t_d - X_skin(f_z0)/({m} omega) = {_eng(sec.l0)}H and C_t = C_g + 2 C_m ="
        f" {_eng(sec.ct)}F set 40 ohm and t_d at f_z0;",
        f"*   C_m = {sec.cm / sec.ct:.4g} C_t (k_C, the mutual over the self capacitance), C_g = C_t - 2 C_m.",
        f".subckt {sub} vi vo ai ao bi bo gnd",
    ]
    out = lambda x, c: f"{x}o" if c == m else f"{x}c{c}"
    for x in LINES:
        nodes = [f"{x}i", f"{x}1"] + [f"{x}{k + 2}" for k in range(len(sec.skin))]
        lines.append(f"R{x}dc {nodes[0]} {nodes[1]} {_eng(sec.rdc)}")
        for k, (r, l) in enumerate(sec.skin):
            lines.append(f"R{x}s{k + 1} {nodes[k + 1]} {nodes[k + 2]} {_eng(r)}")
            lines.append(f"L{x}s{k + 1} {nodes[k + 1]} {nodes[k + 2]} {_eng(l)}")
        cgnd = _eng(_r6(sec.cg if x == "v" else sec.cg + sec.cm))
        for c in range(1, m + 1):
            lines.append(f"L{x}{c} {nodes[-1] if c == 1 else out(x, c - 1)} {out(x, c)}"
                         f" {_eng(sec.l0)}")
            lines.append(f"C{x}g{c} {out(x, c)} gnd {cgnd}")
        for j, (r, cd) in enumerate(sec.diel):
            lines.append(f"R{x}d{j + 1} {out(x, 1)} {x}d{j + 1} {_eng(r)}")
            lines.append(f"C{x}d{j + 1} {x}d{j + 1} gnd {_eng(cd)}")
    for c in range(1, m + 1):
        for y in ("a", "b"):
            lines.append(f"Cv{y}m{c} {out('v', c)} {out(y, c)} {_eng(sec.cm)}")
            lines.append(f"Kv{y}{c} Lv{c} L{y}{c} {sec.k_ind:g}")
    lines.append(f".ends {sub}")
    return lines


def _solve_ports(t, fixed):
    """Port voltages and currents of a 6 x 6 ABCD matrix t (F, 6, 6) under 6 boundary values.

    Unknowns u = [V1 (3), I1 (3), V2 (3), I2 (3)] (near side, far side; I2 leaving the far side),
    with [V1; I1] = t [V2; I2]; `fixed` maps 6 indices of u to their values. Returns u (F, 12).
    """
    nf = t.shape[0]
    a = np.zeros((nf, 12, 12), dtype=complex)
    rhs = np.zeros((nf, 12), dtype=complex)
    a[:, :6, :6] = np.eye(6)
    a[:, :6, 6:] = -t
    for row, (i, value) in enumerate(sorted(fixed.items())):
        a[:, 6 + row, i] = 1.0
        rhs[:, 6 + row] = value
    return np.linalg.solve(a, rhs[..., None])[..., 0]


def section_port_impedances(sec, f):
    """The two impedances of one section that tests/test_channel.py measures in ngspice, with the
    neighbours carrying no current into the section at their free ends:
    Z_sc = V(vi) for 1 A into the victim's input with its output at gnd (neighbours open at both
    ends), and Z_oc = V(vo) for 1 A into the victim's output with its input open (neighbours'
    outputs at gnd, their inputs open). Returns (Z_sc, Z_oc)."""
    t = section_abcd(sec, f)
    # indices: V1 0..2, I1 3..5, V2 6..8, I2 9..11; line order v, a, b
    u = _solve_ports(t, {3: 1.0, 4: 0.0, 5: 0.0, 6: 0.0, 10: 0.0, 11: 0.0})
    z_sc = u[:, 0]
    u = _solve_ports(t, {3: 0.0, 4: 0.0, 5: 0.0, 7: 0.0, 8: 0.0, 9: -1.0})
    z_oc = u[:, 6]
    return z_sc, z_oc


def section_z0(sec, f):
    """Characteristic impedance of one section with its neighbours quiet: sqrt(Z_sc Z_oc)
    (see `section_port_impedances`), which is Z0 for a uniform line of any length."""
    z_sc, z_oc = section_port_impedances(sec, f)
    return np.sqrt(z_sc * z_oc)


def section_cell_delay(sec, f):
    """Phase delay of one cell of a section, neighbours quiet: Im(atanh(sqrt(Z_sc / Z_oc))) /
    (omega cells), from gamma l = atanh(sqrt(Z_sc / Z_oc)) of a uniform line (valid while the
    section's phase stays below 90 degrees)."""
    z_sc, z_oc = section_port_impedances(sec, f)
    return np.imag(np.arctanh(np.sqrt(z_sc / z_oc))) / (2 * np.pi * np.asarray(f) * sec.cells)


def analytic_summary(ch):
    """Figures of a channel from the analytic model: loss at f_loss, coupling, impedance, delay."""
    f = np.array([ch.f_loss])
    s = channel_sparams(ch, f, network=False)
    fz = np.array([1e9, 2e9, 8e9])
    return {
        "loss_db": loss_db_at(f, s[:, 1, 0], ch.f_loss),
        "z0_ohm": {sec.name: [float(x) for x in np.abs(section_z0(sec, fz))]
                   for sec in ch.sections},
        "next_db": float(20 * np.log10(abs(s[0, 2, 0]))),
        "fext_db": float(20 * np.log10(abs(s[0, 3, 0]))),
        "delay_ps": ch.delay * 1e12,
    }


def netlist(ch):
    """The ngspice text of one channel: its section subcircuits, then the channel."""
    summ = analytic_summary(ch)
    out = [
        f"* {ch.name}: GENERATED by `make channels` ({GENERATOR}).",
        "* Do not edit by hand: change model/channel.py, regenerate and copy to channels/ (signoff compares).",
        "*",
        f"* {ch.name} near far n1_near n1_far n2_near n2_far gnd: the victim near -> far and its two",
        "* neighbours (n1 on one side, n2 on the other): three coupled 40 ohm RLGC ladders of LC",
        "* cells, each section's first cell with skin-effect blocks and dielectric branches, and pad",
        f"* plus ESD capacitance of {_eng(ch.c_pad)}F at each end of each line.",
        f"* {ch.name} is {CHANNEL_NOTES[ch.name]}.",
        "* Segments: " + ", ".join(f"{s.name} {s.length_mm:g} mm ({s.count} x {s.cells} cells of"
                                   f" {s.td * 1e12:.4g} ps)" for s in ch.sections) + ".",
    ] + [f"*   {seg}: {SEGMENT_NOTES[seg]}." for seg in dict.fromkeys(s.name for s in ch.sections)] + [
        f"* Coupling per neighbour: k_L = L_m / L_0 = {ch.sections[0].k_ind:g}; k_C = C_m / C_t = "
        f"{ch.sections[0].cm / ch.sections[0].ct:.4g} (the mutual over the",
        "* line's self capacitance C_t = C_g + 2 C_m); each neighbour has the same self capacitance",
        "* (C_g + C_m to gnd, C_m to the victim).",
        "* Analytic figures (model/channel.py: ABCD of each section, S-matrices cascaded; 40 ohm",
        "* reference, neighbours terminated in 40 ohm at both ends):",
        f"*   through loss -20 log10 |S21| at {ch.f_loss / 1e9:g} GHz = {summ['loss_db']:.3f} dB "
        f"(target {ch.loss_target_db:g} dB)",
        f"*   victim to neighbour 1 at {ch.f_loss / 1e9:g} GHz: near end {summ['next_db']:.1f} dB,"
        f" far end {summ['fext_db']:.1f} dB",
    ]
    for name, z in summ["z0_ohm"].items():
        out.append(f"*   {name} section sqrt(Z_sc Z_oc) at 1 / 2 / 8 GHz = "
                   + " / ".join(f"{x:.2f}" for x in z) + " ohm")
    out += [
        f"*   ladder delay {summ['delay_ps']:.1f} ps (sum of section delays)",
        "* Outside the IP: no value scales with res_scale or cap_scale.",
        "",
    ]
    subs = []
    for sec in ch.sections:
        sub = f"{ch.name}_{sec.name}"
        if sub not in subs:
            subs.append(sub)
            out += _section_text(ch, sec, sub) + [""]
    out.append(f"* {ch.name}: {_eng(ch.c_pad)}F pad plus ESD at each end of each line, then the "
               "sections in order from near to far.")
    out.append(f".subckt {ch.name} near far n1_near n1_far n2_near n2_far gnd")
    for port in PORTS:
        out.append(f"Cpad_{port} {port} gnd {_eng(ch.c_pad)}")
    total = sum(s.count for s in ch.sections)
    i = 0
    for sec in ch.sections:
        sub = f"{ch.name}_{sec.name}"
        for _ in range(sec.count):
            ends = []
            for x, (pn, pf) in zip(LINES, (("near", "far"), ("n1_near", "n1_far"),
                                           ("n2_near", "n2_far"))):
                ends.append(pn if i == 0 else f"{x}{i}")
                ends.append(pf if i == total - 1 else f"{x}{i + 1}")
            out.append(f"X{i + 1} {' '.join(ends)} gnd {sub}")
            i += 1
    out.append(f".ends {ch.name}")
    return "\n".join(out) + "\n"


# ---------------------------------------------------------------------------------------------
# Report and plot

def report(chans, file=sys.stdout):
    """Print each channel's analytic figures and its 16 Gb/s pulse cursors (40 ohm source, 60 ohm
    termination; neighbour 1's one-UI pulse seen on the victim), as name = value lines, each
    cursor as a share of the DC swing dc_gain(ch, 40, 60)."""
    ui = UI16
    for name in ("chan_long", "chan_short"):
        ch = chans[name]
        s = analytic_summary(ch)
        print(f"{name}.loss_8ghz_db = {s['loss_db']:.3f}", file=file)
        for seg, z in s["z0_ohm"].items():
            print(f"{name}.{seg}_z0_1ghz_ohm = {z[0]:.2f}", file=file)
            print(f"{name}.{seg}_z0_8ghz_ohm = {z[2]:.2f}", file=file)
        print(f"{name}.delay_ps = {s['delay_ps']:.1f}", file=file)
        print(f"{name}.step50_delay_ps = {step_delay(ch, 40.0, 60.0) * 1e12:.1f}", file=file)
        print(f"{name}.rac_scale = {ch.sections[LAYOUT[name][0].index(LAYOUT[name][1])].scale:g}",
              file=file)
        for edge in (0.0, 15e-12):
            t, v = pulse_response(ch, ui, 40.0, 60.0, edge=edge)
            g = dc_gain(ch, 40.0, 60.0)
            c = cursors(t, v, ui, 1, 2)
            tm, _ = main_cursor(t, v)
            tag = f"edge{edge * 1e12:.0f}ps"
            print(f"{name}.{tag}.peak_time_ps = {(tm - ui) * 1e12:.1f}", file=file)
            for k, lab in ((-1, "pre1"), (0, "main"), (1, "post1"), (2, "post2")):
                print(f"{name}.{tag}.{lab} = {c[k] / g:.4f}", file=file)
        print(f"{name}.dc_gain_40_60 = {dc_gain(ch, 40.0, 60.0):.4f}", file=file)
        # one-UI pulse on neighbour 1 (40 ohm driver, 60 ohm at its far end), victim likewise
        terms = {"near": 40.0, "far": 60.0, "n1_near": 40.0, "n1_far": 60.0, "n2_near": 40.0,
                 "n2_far": 60.0}
        g = dc_gain(ch, 40.0, 60.0)
        for out, lab in (("far", "fext"), ("near", "next")):
            t, v = port_response(ch, "n1_near", out, 40.0, terms, UI16)
            print(f"{name}.{lab}_pulse_max = {v.max() / g:.4f}", file=file)
            print(f"{name}.{lab}_pulse_min = {v.min() / g:.4f}", file=file)


def plot(chans, path):
    """|S21| of both channels (top) and the victim-to-neighbour near- and far-end coupling
    (bottom), 0..20 GHz, 8 GHz marked."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    f = np.linspace(10e6, 20e9, 400)
    fig, (ax1, ax2) = plt.subplots(2, 1, figsize=(6.4, 5.6), dpi=80, sharex=True)
    db = lambda x: 20 * np.log10(np.abs(x))
    for name, col in (("chan_long", "C0"), ("chan_short", "C1")):
        ch = chans[name]
        s = channel_sparams(ch, f, network=False)
        l8 = loss_db_at(f, s[:, 1, 0], ch.f_loss)
        ax1.plot(f / 1e9, db(s[:, 1, 0]), col, lw=1.6, label=f"{name} |S21| ({l8:.2f} dB at 8 GHz)")
        ax2.plot(f / 1e9, db(s[:, 2, 0]), col, ls="--", lw=1.0, label=f"{name} NEXT")
        ax2.plot(f / 1e9, db(s[:, 3, 0]), col, ls="-", lw=1.4, label=f"{name} FEXT")
    for ax in (ax1, ax2):
        ax.axvline(8.0, color="k", lw=0.8)
        ax.grid(True, lw=0.3)
        ax.legend(fontsize=7, loc="lower left")
    ax1.text(8.15, -2.5, "8 GHz", fontsize=8)
    ax1.set_ylim(-30, 1)
    ax2.set_ylim(-60, -10)
    ax2.set_xlim(0, 20)
    ax1.set_ylabel("through |S21| (dB)")
    ax2.set_ylabel("victim to neighbour 1 (dB)")
    ax2.set_xlabel("frequency (GHz)")
    ax1.set_title("Channels, analytic, 40 ohm reference, other ports 40 ohm\n"
                  f"made by {PLOT_COMMAND}", fontsize=8)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def main(argv=None):
    ap = argparse.ArgumentParser(description="Generate the channel subcircuits chan_long and chan_short.")
    ap.add_argument("--out", help="folder to write chan_long.sp and chan_short.sp into")
    ap.add_argument("--params", help="a whole parameter set as TOML (default: the built-in set)")
    ap.add_argument("--plot", help="write the loss and coupling plot (PNG) here")
    ap.add_argument("--report", action="store_true", help="print analytic figures and 16 Gb/s cursors")
    a = ap.parse_args(argv)
    if not (a.out or a.plot or a.report):
        ap.error("nothing to do: give --out, --plot or --report")
    try:
        chans = design_channels(load_params(a.params))
    except (ValueError, OSError) as e:
        print(f"channel.py: {e}", file=sys.stderr)
        return 2
    if a.out:
        out = pathlib.Path(a.out)
        out.mkdir(parents=True, exist_ok=True)
        for name, ch in chans.items():
            (out / f"{name}.sp").write_text(netlist(ch))
    if a.plot:
        plot(chans, a.plot)
    if a.report:
        report(chans)
    return 0


if __name__ == "__main__":
    sys.exit(main())
