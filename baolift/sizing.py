"""Pump sizing"""

import math
import sys
from dataclasses import dataclass


class SizingError(Exception):
    pass


# Charge-conservation model of the cross-coupled pump with top-plate parasitic,
# after "Study, modelling and design of a CNTFET-based chemical multisensor"
# (Heitz), sections 4.4.2 and 4.5. The drivers swing vdrv, so the stage gain
# is lambda * vdrv. f_clk is the clock, and each branch transfers once a period.

def open_circuit_output(vdd, vdrv, n, lam):
    return vdd + n * lam * vdrv


def thevenin_resistance(n, f_clk, c, c_top):
    return n / (2 * f_clk * (c + c_top))


def stage_drop(i_out, f_clk, c, c_top):
    return i_out / (2 * f_clk * (c + c_top))


def cell_capacitance(n, i_out, f_clk, vdd, v_out, alpha, swing=None):
    swing = vdd if swing is None else swing
    headroom = n * swing - (v_out - vdd) * (1 + alpha)
    if headroom <= 0:
        raise SizingError(f"{n} stages swinging {swing:.3f} V cannot reach {v_out:.3f} V")
    return n * i_out / (2 * f_clk * headroom)


def stress_bound(lam, vdrv, vdd, v_out=5.0, n=4):
    return 2 * lam * vdrv - (v_out - vdd) / n


def switch_overdrive(vdd, vt, v_out=5.0, n=4):
    return (v_out - vdd) / n - vt


@dataclass(frozen=True)
class Corner:
    name: str
    vdd: float
    temp: float
    cap_scale: float


CORNERS = (
    Corner("tt", 1.80, 27, 1.00),
    Corner("ss_cold", 1.62, -40, 0.89),
    Corner("ss_hot", 1.62, 125, 0.89),
    Corner("ff_hot", 1.98, 125, 1.11),
)

# Targets
STAGES = 4
F_CLK = 50e6
V_OUT = 5.0
I_OUT_MAX = 200e-6
OPEN_LOOP_MIN = 5.4
STRESS_MAX = 2.0
OVERDRIVE_MIN = 0.1
TRANSFER_WINDOW = 5.5e-9
TRANSFER_TAUS = 4.0
EDGE_MIN = 0.3e-9
EDGE_MAX = 0.8e-9
PACKET_MAX = 5e-12
VDRV_STEP = 0.005

# Supplies and trim ends over which the stress bound and switch overdrive hold
SUPPLIES = (1.62, 1.80, 1.98)
TRIM_STEP = 0.00625
TRIM_OUTPUTS = {0: V_OUT * (1 - 16 * TRIM_STEP), 16: V_OUT, 31: V_OUT * (1 + 15 * TRIM_STEP)}
TRIMMED_BAND = (V_OUT * 0.975, V_OUT * 1.025)

# The falling plate edge is left to a quarter-size NMOS, so the refill switch
# can follow the top plate down
DRIVER_N_SHARE = 0.25

# The open-loop target carries 0.2 V above 5.4 V for the incomplete transfers
# and the vdrv droop, which the ideal model leaves out.
OPEN_LOOP_MARGIN = 0.2

# cap_mim_m3_1
MIM_AREA_CAP = 2e-15
MIM_PERIMETER_CAP = 0.19e-15
MIM_SIDE_MAX = 30
TOP_RATIO_MAX = 0.10
BOTTOM_RATIO_MAX = 0.05

# Switch on-resistance times width in ohm um, from ngspice on the kit at
# |Vds| = 50 mV (pfet_01v8_lvt L 0.35 at |Vgs| 0.85 V, nfet_01v8_lvt L 0.15
# at Vgs 1.38 V)
PFET_RON_W = {"tt": 13.8e3, "ss_cold": 21.7e3, "ss_hot": 15.7e3, "ff_hot": 11.6e3}
NFET_RON_W = {"tt": 0.97e3, "ss_cold": 0.83e3, "ss_hot": 1.47e3, "ff_hot": 1.21e3}
PFET_L = 0.35
NFET_L = 0.15
PFET_VT = {"tt": 0.40, "ss_cold": 0.63}

# Last-driver PMOS effective resistance over a full plate swing, in ohm um, an
# estimate from the saturation current of pfet_01v8 at |Vgs| = vdrv, not a
# measurement, with hot taken as slowest
DRIVER_P_RON_W = {"tt": 5.0e3, "ss_cold": 6.0e3, "ss_hot": 6.3e3, "ff_hot": 4.6e3}

# Top-plate parasitic estimate: wiring, own drain junctions and the gates of
# the opposite branch (7.9 fF/um2 from toxe 4.36 nm), in F, um and F/um
TOP_WIRING = 20e-15
GATE_CAP = 7.9e-15
OVERLAP_CAP = 0.5e-15
JUNCTION_CAP = 0.3e-15

# Finger and step rules
FINGER_W = 5
SWITCH_STEP = 4 * FINGER_W
DRIVER_STEP = 2 * FINGER_W
NFET_TAU_SHARE = 0.25


def mim_unit(side):
    return MIM_AREA_CAP * side * side + MIM_PERIMETER_CAP * 4 * side


def top_parasitic(nfet_w, pfet_w, pfet_l=PFET_L):
    gates = GATE_CAP * (nfet_w * NFET_L + pfet_w * pfet_l)
    edges = (OVERLAP_CAP + JUNCTION_CAP) * (nfet_w + pfet_w)
    return TOP_WIRING + gates + edges


def round_up(value, step):
    return step * math.ceil(value / step - 1e-9)


def operating_points():
    outputs = sorted(set(TRIM_OUTPUTS.values()) | set(TRIMMED_BAND))
    return [(vdd, v_out) for vdd in SUPPLIES for v_out in outputs]


def choose_vdrv(lam):
    worst = min((v_out - vdd) / STAGES + STRESS_MAX for vdd, v_out in operating_points())
    steps = math.floor(worst / (2 * lam) / VDRV_STEP + 1e-9)
    return round(steps * VDRV_STEP, 3)


def check_stress(lam, vdrv):
    for vdd, v_out in operating_points():
        bound = stress_bound(lam, vdrv, vdd, v_out, STAGES)
        if bound > STRESS_MAX + 1e-9:
            raise SizingError(f"stress bound {bound:.3f} V exceeds {STRESS_MAX} V at "
                              f"{vdd} V and {v_out:.3f} V out (vdrv {vdrv:.3f} V, lambda {lam:.3f})")


def overdrive_table(vt_p_ss_cold):
    return {(vdd, v_out): switch_overdrive(vdd, vt_p_ss_cold, v_out, STAGES)
            for vdd, v_out in operating_points()}


def check_overdrive(vt_p_ss_cold):
    # Judge the regulated output at every supply; the trim ends are printed only
    overdrive = min(switch_overdrive(vdd, vt_p_ss_cold, V_OUT, STAGES) for vdd in SUPPLIES)
    if overdrive < OVERDRIVE_MIN:
        raise SizingError(f"switch overdrive at ss_cold is {overdrive:.3f} V, "
                          f"below {OVERDRIVE_MIN} V (|Vt| {vt_p_ss_cold:.2f} V)")
    return overdrive


def choose_mim(vdrv, c_top, corners):
    target = OPEN_LOOP_MIN + OPEN_LOOP_MARGIN
    needed = 0.0
    for corner in corners:
        if corner.cap_scale >= 1:
            continue

        # Iterate alpha, since Ctop is fixed while C moves
        c = 5e-12
        for _ in range(50):
            c = cell_capacitance(STAGES, I_OUT_MAX, F_CLK, corner.vdd, target,
                                 c_top / c, swing=vdrv)
        needed = max(needed, c / corner.cap_scale)

    # Use the fewest squares, then the smallest whole-micron side
    units = math.ceil(needed / mim_unit(MIM_SIDE_MAX) - 1e-9)
    side = next(s for s in range(2, MIM_SIDE_MAX + 1) if units * mim_unit(s) >= needed)
    return units, side


def choose_switches(c, c_top, corners):
    tau_max = TRANSFER_WINDOW / TRANSFER_TAUS

    # Give the refill NMOS a quarter of the time constant, because its gate
    # drive is large and its area small, and leave the rest to the PMOS
    nfet_w = 0.0
    for corner in corners:
        series = (corner.cap_scale * c + c_top) / 2
        nfet_w = max(nfet_w, NFET_RON_W[corner.name] * series / (NFET_TAU_SHARE * tau_max))
    nfet_w = round_up(nfet_w, SWITCH_STEP)

    pfet_w = 0.0
    for corner in corners:
        series = (corner.cap_scale * c + c_top) / 2
        left = tau_max - NFET_RON_W[corner.name] / nfet_w * series
        pfet_w = max(pfet_w, PFET_RON_W[corner.name] * series / left)

    # Round to multiples of four 5 um fingers, so each device splits into two
    # mirrored halves with an even finger count
    pfet_w = round_up(pfet_w, SWITCH_STEP)
    return nfet_w, pfet_w


def transfer_time(c, c_top, nfet_w, pfet_w, corner):
    series = (corner.cap_scale * c + c_top) / 2
    resistance = NFET_RON_W[corner.name] / nfet_w + PFET_RON_W[corner.name] / pfet_w
    return TRANSFER_TAUS * resistance * series


def plate_edge(ron_w, width, c, c_bottom, corner):
    return math.log(9) * ron_w[corner.name] / width * (corner.cap_scale * c + c_bottom)


def choose_driver(ron_w, c, c_bottom, corners):
    width = max(math.log(9) * ron_w[corner.name] * (corner.cap_scale * c + c_bottom) / EDGE_MAX
                for corner in corners)

    # Round to an even number of 5 um fingers
    width = round_up(width, DRIVER_STEP)
    fastest = min(plate_edge(ron_w, width, c, c_bottom, corner) for corner in corners)
    if fastest < EDGE_MIN:
        raise SizingError(f"a {width} um driver gives a {fastest * 1e9:.2f} ns edge, "
                          f"faster than {EDGE_MIN * 1e9} ns")
    return width


@dataclass
class Sizing:
    vdrv_v: float
    mim_units: int
    mim_side_um: int
    c_pf: float
    ctop_ff: float
    lambda_ff: float
    stress_v: float
    overdrive_ss_cold_v: float
    nfet_w_um: int
    pfet_w_um: int
    pfet_l_um: float
    driver_n_w_um: int
    driver_p_w_um: int
    voc_ss_v: float
    rth_kohm: float
    open_loop_200ua_ss_v: float
    transfer_ns: float
    edge_slow_ns: float
    edge_fast_ns: float
    packet_ff_pc: float

    def lines(self):
        rows = []
        for name, value in vars(self).items():
            text = f"{value:.4g}" if isinstance(value, float) else str(value)
            rows.append(f"{name} = {text}")
        return rows


def size(vdrv=None, vt_p_ss_cold=PFET_VT["ss_cold"], corners=CORNERS):
    overdrive = check_overdrive(vt_p_ss_cold)
    fast = max(corners, key=lambda corner: corner.cap_scale)
    slow = [corner for corner in corners if corner.cap_scale < 1]

    # Iterate, because Ctop depends on the switch widths and vdrv on C
    nfet_w, pfet_w, c = 20, 60, 6e-12
    state = None
    for _ in range(10):
        c_top = top_parasitic(nfet_w, pfet_w)
        lam_fast = fast.cap_scale * c / (fast.cap_scale * c + c_top)
        chosen_vdrv = vdrv if vdrv is not None else choose_vdrv(lam_fast)
        check_stress(lam_fast, chosen_vdrv)
        units, side = choose_mim(chosen_vdrv, c_top, corners)
        c = units * mim_unit(side)
        nfet_w, pfet_w = choose_switches(c, c_top, corners)
        if (chosen_vdrv, units, side, nfet_w, pfet_w) == state:
            break
        state = (chosen_vdrv, units, side, nfet_w, pfet_w)
    else:
        raise SizingError("the sizing does not settle")

    check_stress(lam_fast, chosen_vdrv)
    if c_top / (min(corner.cap_scale for corner in corners) * c) > TOP_RATIO_MAX:
        raise SizingError(f"Ctop {c_top * 1e15:.0f} fF is above {TOP_RATIO_MAX:.0%} of C")

    # Load the drivers with the largest bottom-plate parasitic allowed,
    # because the core is not drawn yet
    c_bottom = BOTTOM_RATIO_MAX * c
    driver_p = choose_driver(DRIVER_P_RON_W, c, c_bottom, corners)
    driver_n = round_up(DRIVER_N_SHARE * driver_p, DRIVER_STEP)

    # Report the slow and fast figures
    voc_ss = min(open_circuit_output(corner.vdd, chosen_vdrv, STAGES,
                                     corner.cap_scale * c / (corner.cap_scale * c + c_top))
                 for corner in slow)
    rth_ss = max(thevenin_resistance(STAGES, F_CLK, corner.cap_scale * c, c_top) for corner in slow)
    open_loop = voc_ss - I_OUT_MAX * rth_ss
    voc_fast = open_circuit_output(fast.vdd, chosen_vdrv, STAGES, lam_fast)
    packet = (voc_fast - V_OUT) * (fast.cap_scale * c + c_top) / STAGES
    edges = [plate_edge(DRIVER_P_RON_W, driver_p, c, c_bottom, corner) for corner in corners]
    transfer = max(transfer_time(c, c_top, nfet_w, pfet_w, corner) for corner in corners)
    stress = max(stress_bound(lam_fast, chosen_vdrv, vdd, v_out, STAGES)
                 for vdd, v_out in operating_points())

    if open_loop < OPEN_LOOP_MIN:
        raise SizingError(f"open-loop output at 200 uA is {open_loop:.3f} V at ss")
    if transfer > TRANSFER_WINDOW:
        raise SizingError(f"transfer needs {transfer * 1e9:.2f} ns")

    return Sizing(
        vdrv_v=chosen_vdrv, mim_units=units, mim_side_um=side, c_pf=c * 1e12,
        ctop_ff=c_top * 1e15, lambda_ff=lam_fast, stress_v=stress,
        overdrive_ss_cold_v=overdrive, nfet_w_um=int(nfet_w), pfet_w_um=int(pfet_w),
        pfet_l_um=PFET_L, driver_n_w_um=int(driver_n), driver_p_w_um=int(driver_p),
        voc_ss_v=voc_ss, rth_kohm=rth_ss / 1e3, open_loop_200ua_ss_v=open_loop,
        transfer_ns=transfer * 1e9, edge_slow_ns=max(edges) * 1e9,
        edge_fast_ns=min(edges) * 1e9, packet_ff_pc=packet * 1e12)


def main():
    try:
        result = size()
    except SizingError as error:
        print(f"sizing failed: {error}", file=sys.stderr)
        return 1
    for line in result.lines():
        print(line)

    # Print the bounds at every supply and trim end
    lam = result.lambda_ff
    print("supply_v  output_v  stress_v  overdrive_ss_cold_v")
    for (vdd, v_out), overdrive in overdrive_table(PFET_VT["ss_cold"]).items():
        stress = stress_bound(lam, result.vdrv_v, vdd, v_out, STAGES)
        print(f"{vdd:8.2f}  {v_out:8.3f}  {stress:8.3f}  {overdrive:19.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
