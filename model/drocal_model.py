"""Signed charge imbalance (Qa - Qc) / Qc of the drocal channel as a sum of named terms.

Charges are in pC, currents in mA, widths in us (1 mA x 1 us = 1 nC) and voltages at the
comparator in mV. The replica gain k x C_int is in pC/mV: 1 mV at VX is C_int x 1 mV of
replica charge, which is k x C_int x 1 mV at the electrode. Every term is a percentage of
the cathodic charge of the pulse being modelled.

Each parameter comes from a block run at one corner at two codes, the pulse's own and a
partner, and a term that depends on the code is carried between them as below.
"""
import math

BOLTZMANN = 1.380649e-23

# Printed by benches/model.py for each of the two codes; the partner's carry "partner_".
PER_CODE = ["cath_current_ma", "anod_current_ma", "kn_cint_pc_per_mv", "kp_cint_pc_per_mv",
            "cath_charge_nc", "cath_swing_mv", "anod_pre_charge_nc", "anod_pre_swing_mv",
            "after_cross_pc", "decision_ns", "stored_mv", "pedestal_mv", "drift_mv", "sum_shift_mv",
            "ripple_coupling"]
SHARED = ["pulse_code", "partner_code", "residual_offset_mv", "cint_pf", "csum_pf", "chold_pf", "temp_c",
          "cmp_noise_uv", "sum_noise_uv"]


class ModelError(Exception):
    pass


def check(parameters):
    """Every parameter the model needs, as a finite number."""
    names = SHARED + PER_CODE + [f"partner_{name}" for name in PER_CODE]
    missing = [name for name in names if not isinstance(parameters.get(name), (int, float))
               or not math.isfinite(parameters[name])]
    if missing:
        raise ModelError(f"missing or unreadable parameter {', '.join(missing)}")
    if parameters["pulse_code"] == parameters["partner_code"]:
        raise ModelError("the two codes must differ")


# CARRYING A PARAMETER ACROSS CODES

def along_code(parameters, name, code):
    """Straight line in code through the two codes' values (edge charges, currents, SUM shift)."""
    return _between(parameters, code, parameters[name], parameters[f"partner_{name}"])


# CHARGES OF ONE PULSE

def cathodic_charge_pc(parameters, code, cw_us):
    """Qc = I x T at the electrode, plus the cathodic charge that the replica does not copy."""
    return along_code(parameters, "cath_current_ma", code) * cw_us * 1e3 + cath_uncopied_pc(parameters, code)


def cath_uncopied_pc(parameters, code):
    """Cathodic electrode charge less kn x C_int times the integrator's swing: the sink legs'
    turn-on and turn-off charge and the sink steering charge into SUM (times kn)."""
    def one(prefix):
        return parameters[f"{prefix}cath_charge_nc"] * 1e3 - parameters[f"{prefix}kn_cint_pc_per_mv"] * parameters[f"{prefix}cath_swing_mv"]
    return _between(parameters, code, one(""), one("partner_"))


def anod_uncopied_pc(parameters, code):
    """Anodic electrode charge up to the crossing less kp x C_int times the swing, without the
    charge left on SUM's own capacitance: the source legs' turn-on charge and steering charge."""
    def one(prefix):
        total = parameters[f"{prefix}anod_pre_charge_nc"] * 1e3 - parameters[f"{prefix}kp_cint_pc_per_mv"] * parameters[f"{prefix}anod_pre_swing_mv"]
        return total - sum_charge_pc_at(parameters, prefix)
    return _between(parameters, code, one(""), one("partner_"))


def sum_charge_pc_at(parameters, prefix):
    """kp x C_sum x (SUM at the crossing less SUM at the hold), SUM moving by I_rep / Gm."""
    return parameters[f"{prefix}kp_cint_pc_per_mv"] * parameters["csum_pf"] / parameters["cint_pf"] * parameters[f"{prefix}sum_shift_mv"]


def stop_time_ns(parameters, prefix):
    """Anodic charge after VX crosses the comparator's trip level, over the anodic current.
    The short pulse reads it from VX = VH, where the drawn comparator's own offset (the
    schematic's residual less the drawn core's stored level) moves the crossing."""
    trip_shift = parameters[f"{prefix}kp_cint_pc_per_mv"] * (parameters["residual_offset_mv"] - parameters[f"{prefix}stored_mv"])
    return (parameters[f"{prefix}after_cross_pc"] + trip_shift) / parameters[f"{prefix}anod_current_ma"]


def _between(parameters, code, here, there):
    first, second = parameters["pulse_code"], parameters["partner_code"]
    return here + (there - here) * (code - first) / (second - first)


def _across_slope(parameters, code, here, there):
    """a + b / sqrt(code) through the two codes' values: the comparator's time to decide
    grows as its input ramp, which is proportional to the code, slows."""
    first, second = parameters["pulse_code"], parameters["partner_code"]
    rate = (here - there) / (first ** -0.5 - second ** -0.5)
    return here + rate * (code ** -0.5 - first ** -0.5)


# TERMS, EACH IN PERCENT OF QC

def copy_ratio_pct(parameters, code, cw_us):
    """kp/kn - 1, the settled source over sink copy ratio."""
    ratio = along_code(parameters, "kp_cint_pc_per_mv", code) / along_code(parameters, "kn_cint_pc_per_mv", code)
    return 100 * (ratio - 1)


def offset_pct(parameters, code, cw_us):
    """Comparator offset left after storage: the trip comes residual mV above the stored level,
    so the anodic phase returns k x C_int x Vos less."""
    return -100 * _kp_cint(parameters, code) * parameters["residual_offset_mv"] / cathodic_charge_pc(parameters, code, cw_us)


def stop_delay_pct(parameters, code, cw_us):
    """Anodic charge from the trip to the source being off: the comparator's decision, the
    control block, the level shift and the output stage's turn-off."""
    delay_ns = _across_slope(parameters, code, stop_time_ns(parameters, ""), stop_time_ns(parameters, "partner_"))
    charge_pc = along_code(parameters, "anod_current_ma", code) * delay_ns
    return 100 * charge_pc / cathodic_charge_pc(parameters, code, cw_us)


def pedestal_pct(parameters, code, cw_us):
    """The hold edge moves VH by the pedestal, and the trip with it."""
    return -100 * _kp_cint(parameters, code) * parameters["pedestal_mv"] / cathodic_charge_pc(parameters, code, cw_us)


def drift_pct(parameters, code, cw_us):
    """VH - SUM from the hold to the crossing, from SUM's movement through VH's own capacitance."""
    return -100 * _kp_cint(parameters, code) * along_code(parameters, "drift_mv", code) / cathodic_charge_pc(parameters, code, cw_us)


def edge_pct(parameters, code, cw_us):
    """Main-leg and steering edges that the replicas do not copy, anodic less cathodic."""
    copy = copy_ratio_pct(parameters, code, cw_us) / 100
    charge = anod_uncopied_pc(parameters, code) - (1 + copy) * cath_uncopied_pc(parameters, code)
    return 100 * charge / cathodic_charge_pc(parameters, code, cw_us)


def sum_charge_pct(parameters, code, cw_us):
    """Replica charge left on SUM's own capacitance at the trip, C_sum x I_rep / Gm."""
    here, there = sum_charge_pc_at(parameters, ""), sum_charge_pc_at(parameters, "partner_")
    return 100 * _between(parameters, code, here, there) / cathodic_charge_pc(parameters, code, cw_us)


def ripple_pct(parameters, code, cw_us, ripple_pp_mv=0.0):
    """VX - VH moved by the coupling of a VDD step as large as the ripple, at the trip."""
    disturbance_mv = parameters["ripple_coupling"] * ripple_pp_mv
    return 100 * _kp_cint(parameters, code) * disturbance_mv / cathodic_charge_pc(parameters, code, cw_us)


def noise_sigma_pct(parameters, code, cw_us):
    """Estimate: comparator noise at the storage and again at the trip, the OTA's noise at SUM
    through C_sum / C_int at both, and kT/C of the hold capacitor, in quadrature."""
    kelvin = parameters["temp_c"] + 273.15
    hold_uv = math.sqrt(BOLTZMANN * kelvin / (parameters["chold_pf"] * 1e-12)) * 1e6
    integrator_uv = parameters["sum_noise_uv"] * parameters["csum_pf"] / parameters["cint_pf"]
    total_uv = math.sqrt(2 * parameters["cmp_noise_uv"] ** 2 + 2 * integrator_uv ** 2 + hold_uv ** 2)
    return 100 * _kp_cint(parameters, code) * total_uv * 1e-3 / cathodic_charge_pc(parameters, code, cw_us)


def _kp_cint(parameters, code):
    return along_code(parameters, "kp_cint_pc_per_mv", code)


TERMS = {
    "copy_ratio": copy_ratio_pct,
    "offset": offset_pct,
    "stop_delay": stop_delay_pct,
    "pedestal": pedestal_pct,
    "drift": drift_pct,
    "edges": edge_pct,
    "sum_charge": sum_charge_pct,
}


def imbalance(parameters, code, cw_us, ripple_pp_mv=0.0):
    """{term_pct: value} with the signed sum as signed_pct and the noise sigma apart."""
    check(parameters)
    if not 1 <= code <= 63 or cw_us <= 0:
        raise ModelError(f"no pulse at code {code} and {cw_us} us")
    terms = {f"{name}_pct": term(parameters, code, cw_us) for name, term in TERMS.items()}
    terms["ripple_pct"] = ripple_pct(parameters, code, cw_us, ripple_pp_mv)
    terms["signed_pct"] = sum(terms.values())
    terms["noise_sigma_pct"] = noise_sigma_pct(parameters, code, cw_us)
    return terms
