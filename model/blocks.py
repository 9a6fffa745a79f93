"""The loop's blocks as numbers: the oscillator table f(band, fine, vp, ptrim), the pump, the filter,
the divider and the detectors.

Every number comes from the block decks of benches/fit/ at one corner (model/fit.py); FIRST_CUT holds
the architecture's budget numbers (wink-lock blocks, "First-loop sizing targets"; wink-lock architecture, "Loop budget") and serves the
model's own unit test only, never a signoff run.

The oscillator table is measured at few points and interpolated where the physics says it is smooth:
  - band and fine move tank capacitance, so 1/f^2 is interpolated (piecewise linear in band between
    bands 0, 8, 15); in fine, each band passes through its own measured fines 0, 512 and 1023,
    and between them follows the measured shape of band 0 (two more codes, monotone cubic through
    five points), scaled on each side of 512 to that band's own end; the fine varactor adds the
    same capacitance to every band, so its 1/f^2 steps are nearly band-free (quadratic through
    the three codes when no shape was measured: first-cut numbers);
  - ptrim at vp = vref moves f by a small measured shift (trimmed-out segments are parked at vref);
  - vp moves f by Kvp(band, ptrim) * dv * (1 + kappa * dv + gamma * dv^2), dv = vp - vref, with
    Kvp(band, ptrim) = Kvp8(ptrim) * (f(band) / f(8)) ** alpha(band)  (Kvp grows as f^3 over bands);
    Kvp is the small-signal slope at vref, read with every switched segment settled; the codes
    not measured are the sum of their bits' measured shares (the segments are parallel varactors).
"""
from dataclasses import dataclass, field, replace
import numpy as np

BANDS = (0, 8, 15)            # bands measured
FINES = (0, 512, 1023)        # fine codes measured
PTRIMS = tuple(range(8))      # ptrim codes of the table (kvp8, shift_ptrim)
DV = 0.15                     # vp step either side of vref, V: the curvature
DVS = 0.05                    # the small-signal vp step either side of vref, V: Kvp


@dataclass
class Blocks:
    corner: str
    # oscillator, vp = vref, ptrim 3: f_bf[i][j] at band BANDS[i], fine FINES[j], Hz
    f_bf: np.ndarray
    shift_ptrim: np.ndarray   # f(ptrim) - f(ptrim 3) at band 8, fine 512, vp = vref, Hz, at PTRIMS
    kvp8: np.ndarray          # Kvp at band 8, fine 512, at PTRIMS, Hz/V
    kvp_band: np.ndarray      # Kvp at BANDS, fine 512, ptrim 3, Hz/V
    kappa: float              # vp curvature: f = f0 + K dv (1 + kappa dv + gamma dv^2), 1/V
    swing_vpp: float          # differential peak-to-peak swing at band 8 fine 512, V
    # pump and filter
    icp_up: np.ndarray        # up current at vref - DV, vref, vref + DV, A
    icp_dn: np.ndarray        # down current at the same vp, A
    r_f: float                # filter R (vp to vref), ohm
    c_f: float                # all capacitance on vp: filter C, pump and varactor load, F
    vref: float               # V
    vdd: float                # V
    # divider and detectors
    t_div: float              # oscillator edge to fdiv edge, s
    t_rst: float              # PFD reset pulse (up and dn both on), s
    bb_offset: float          # arbiter offset: bb = 1 when t_div - t_ref > bb_offset, s
    tau_dac: float = 0.0      # the fine DAC's settling time constant (its output RC), s
    n_div: int = 32
    # noise inputs (model/noise.py)
    rp_tank: float = 500.0    # tank parallel loss at f0 (coil alone), ohm, differential
    q_tank: float = 10.0
    f_noise: np.ndarray = field(default_factory=lambda: np.zeros(0))      # Hz
    svp_on: np.ndarray = field(default_factory=lambda: np.zeros(0))       # V^2/Hz, up and dn on
    svp_off: np.ndarray = field(default_factory=lambda: np.zeros(0))      # V^2/Hz, pump off
    # the oscillator's own noise (model/fit.py: osc_isf.sp, osc_cyc_noise.sp, osc_vg_noise.sp)
    f_isf: float = 0.0        # carrier of the ISF deck, Hz
    s_osc_white: float = 0.0  # phase-rate PSD of the core's white noise, rad^2/s^2/Hz, one-sided
    f_tail: np.ndarray = field(default_factory=lambda: np.zeros(0))       # Hz
    s_tail: np.ndarray = field(default_factory=lambda: np.zeros(0))       # A^2/Hz, source node
    dfdit: float = 0.0        # Hz/A, current taken from the source node to frequency
    dfdvg: float = 0.0        # Hz/V, gate bias to frequency
    f_ctrl: np.ndarray = field(default_factory=lambda: np.zeros(0))       # Hz
    s_vg: np.ndarray = field(default_factory=lambda: np.zeros(0))         # V^2/Hz at vg
    s_vf: np.ndarray = field(default_factory=lambda: np.zeros(0))         # V^2/Hz, fine varactor drive
    s_vtc: np.ndarray = field(default_factory=lambda: np.zeros(0))        # V^2/Hz at vtc
    kvtc: float = 0.0         # Hz/V, vtc to frequency (the temperature varactor)
    vtc: float = 0.0          # vtc at the corner, V
    p_core: float = 0.0       # the core's DC power (vdd times the coil's centre-tap current), W
    swing_isf: float = 0.0    # differential peak-to-peak swing in the ISF deck, V
    # the fine curve's shape at band 0 (osc_isf.sp): rows (code, 1/f^2 at code less 1/f^2 at 512)
    fine_shape: np.ndarray = field(default_factory=lambda: np.zeros((0, 2)))
    # edge noise (model/fit.py), groups ref_in, divider, arbiter: {stage: {group, f (Hz), ...}};
    # inverters, NANDs, div_buf (edge_noise.sp, slews from div_lat.sp): s_v (V^2/Hz at its
    # crossing), slew (V/s); latches (div_kick.sp's ISF, div_cml_noise.sp, div_tspc_noise.sp):
    # var_w (s^2, white, an edge), s_t (s^2/Hz, the slow part's timing PSD), isf (the kicks)
    edges: dict = field(default_factory=dict)
    # the pump's net charge at one edge against e, on the IP's divided path, vp at the filter's rest
    # (benches/fit/det_q.sp): rows (e s, charge C), e rising; empty: from icp and t_rst alone
    q_e: np.ndarray = field(default_factory=lambda: np.zeros((0, 2)))
    t_div_last: float = 0.0   # the fourth divider stage's clock to the detectors' fdiv, s (det_q.sp)
    source: dict = field(default_factory=dict)   # which figure came from which run
    gamma: float = 0.0        # vp's cubic term, 1/V^2

    def __post_init__(self):
        # a table of three codes (0, 3, 7: fits before every code was read) on all eight
        if len(self.kvp8) == 3:
            self.kvp8 = np.interp(PTRIMS, (0, 3, 7), self.kvp8)
            self.shift_ptrim = np.interp(PTRIMS, (0, 3, 7), self.shift_ptrim)

    # ---- oscillator ---------------------------------------------------------------------------
    def f_vref(self, band, fine):
        """f at vp = vref, ptrim 3: 1/f^2 linear in band (piecewise); in fine, the measured shape."""
        inv2 = 1.0 / self.f_bf ** 2                       # [band][fine]
        col = np.array([np.interp(band, BANDS, inv2[:, j]) for j in range(3)])
        k = np.asarray(fine, dtype=float)
        if len(self.fine_shape):
            return 1.0 / np.sqrt(col[1] + self._shape(k, col[0] - col[1], col[2] - col[1]))
        # quadratic in fine through the three measured codes (Lagrange form)
        x0, x1, x2 = FINES
        l0 = (k - x1) * (k - x2) / ((x0 - x1) * (x0 - x2))
        l1 = (k - x0) * (k - x2) / ((x1 - x0) * (x1 - x2))
        l2 = (k - x0) * (k - x1) / ((x2 - x0) * (x2 - x1))
        return 1.0 / np.sqrt(l0 * col[0] + l1 * col[1] + l2 * col[2])

    def _shape(self, k, d0, d1023):
        """1/f^2 less its value at 512: band 0's measured shape through its five codes (monotone
        cubic), each side of 512 scaled to the band's own end (d0 at code 0, d1023 at 1023);
        straight beyond the ends, with the end slopes."""
        inv2 = 1.0 / self.f_bf[0] ** 2
        pts = {0: inv2[0] - inv2[1], 512: 0.0, 1023: inv2[2] - inv2[1]}
        pts.update({int(c): v for c, v in self.fine_shape})
        xs = np.array(sorted(pts))
        ys = np.array([pts[x] for x in xs])
        kc = np.clip(k, 0, 1023)
        lo, hi = d0 / pts[0], d1023 / pts[1023]
        y, d = pchip(xs, ys, kc)
        _, d_ends = pchip(xs, ys, np.array([0.0, 1023.0]))
        return y * np.where(kc < 512, lo, hi) + (k - kc) * np.where(
            k < 0, d_ends[0] * lo, d_ends[1] * hi)

    def kvp(self, band, ptrim):
        """Kvp(band, ptrim) = Kvp8(ptrim) * (f(band)/f(8))^alpha, alpha from the measured bands."""
        fb = np.array([self.f_vref(b, 512) for b in BANDS])
        i = 0 if band < 8 else 2                        # the measured band on this side of 8
        alpha = np.log(self.kvp_band[i] / self.kvp_band[1]) / np.log(fb[i] / fb[1])
        return np.interp(ptrim, PTRIMS, self.kvp8) * (self.f_vref(band, 512) / fb[1]) ** alpha

    def f(self, band, fine, vp, ptrim):
        """Oscillator frequency, Hz."""
        dv = np.asarray(vp) - self.vref
        return (self.f_vref(band, fine) + np.interp(ptrim, PTRIMS, self.shift_ptrim)
                + self.kvp(band, ptrim) * dv * (1.0 + self.kappa * dv + self.gamma * dv ** 2))

    def fine_lsb(self, band=8, fine=None):
        """The fine step, Hz: over the whole range (fine None), or the local slope at a code (the
        DAC's varactor is steeper at high codes: at typ its slope at 1023 is ~2x the mean). The
        three-point fit can dip over the first ~100 codes, where this slope is <= 0; the loop's
        gains take such a slope as 0 (model/linear.py, model/noise.py) and the bench says so."""
        if fine is None:
            return (self.f_vref(band, 1023) - self.f_vref(band, 0)) / 1023.0
        return float(self.f_vref(band, fine + 0.5) - self.f_vref(band, fine - 0.5))

    def fine_for(self, band, f_target, ptrim=3):
        """Fine code that puts f at f_target with vp = vref: the lowest code in 0..1023 where f
        reaches it (the three-point fit may dip by ~1 MHz over the first ~100 codes, so f is not
        searched as if it were monotonic there); outside the band's range, a code below 0 or above
        1023 by the missing frequency over the mean LSB."""
        codes = np.arange(1024, dtype=float)
        fs = self.f(band, codes, self.vref, ptrim)
        lsb = self.fine_lsb(band)
        if f_target > fs.max():
            return 1023.0 + (f_target - fs.max()) / lsb
        if f_target <= fs[0]:
            return (f_target - fs[0]) / lsb if f_target < fs.min() else 0.0
        i = int(np.argmax(fs >= f_target))           # first code at or above the target
        return float(codes[i - 1] + (f_target - fs[i - 1]) / (fs[i] - fs[i - 1]))

    # ---- pump ---------------------------------------------------------------------------------
    def icp(self, vp):
        """(up, down) currents at vp, A."""
        vs = (self.vref - DV, self.vref, self.vref + DV)
        return float(np.interp(vp, vs, self.icp_up)), float(np.interp(vp, vs, self.icp_dn))

    @property
    def tau_f(self):
        return self.r_f * self.c_f


# First-cut numbers (wink-lock architecture, "Loop budget"; wink-lock blocks): the unit test's only.
def first_cut(corner="first_cut"):
    f0, lsb, step, kvp = 8.0e9, 175e3, 65e6, 270e6
    f_bf = np.array([[f0 + (b - 8) * step + (k - 512) * lsb for k in FINES] for b in BANDS])
    kvp_band = kvp * (f_bf[:, 1] / f0) ** 3
    return Blocks(corner=corner, f_bf=f_bf, shift_ptrim=(np.array(PTRIMS) - 3) * 1e6 / 4,
                  kvp8=kvp * (0.6 + 0.8 * np.array(PTRIMS) / 7),
                  kvp_band=kvp_band, kappa=0.0, swing_vpp=1.4,
                  icp_up=np.full(3, 300e-6), icp_dn=np.full(3, 300e-6), r_f=8e3, c_f=0.6e-12,
                  vref=0.6, vdd=1.2, t_div=150e-12, t_rst=200e-12, bb_offset=0.0,
                  tau_dac=7.6e-9,   # the fine DAC's 21 MHz output pole (cells/osc.sp comment)
                  source={"all": "first-cut budget numbers, not a simulation"})


def pchip(xs, ys, x):
    """Monotone cubic through (xs, ys) (Fritsch-Carlson): value and slope at x."""
    h, dl = np.diff(xs), np.diff(ys) / np.diff(xs)
    m = np.zeros_like(ys)
    m[0], m[-1] = dl[0], dl[-1]
    for i in range(1, len(xs) - 1):
        if dl[i - 1] * dl[i] > 0:
            w1, w2 = 2 * h[i] + h[i - 1], h[i] + 2 * h[i - 1]
            m[i] = (w1 + w2) / (w1 / dl[i - 1] + w2 / dl[i])
    x = np.asarray(x, dtype=float)
    i = np.clip(np.searchsorted(xs, x) - 1, 0, len(xs) - 2)
    t = (x - xs[i]) / h[i]
    h00, h10 = 2 * t ** 3 - 3 * t ** 2 + 1, t ** 3 - 2 * t ** 2 + t
    h01, h11 = -2 * t ** 3 + 3 * t ** 2, t ** 3 - t ** 2
    y = h00 * ys[i] + h10 * h[i] * m[i] + h01 * ys[i + 1] + h11 * h[i] * m[i + 1]
    dy = ((6 * t ** 2 - 6 * t) * ys[i] + (3 * t ** 2 - 4 * t + 1) * h[i] * m[i]
          + (-6 * t ** 2 + 6 * t) * ys[i + 1] + (3 * t ** 2 - 2 * t) * h[i] * m[i + 1]) / h[i]
    return y, dy


def with_(blocks, **kw):
    return replace(blocks, **kw)
