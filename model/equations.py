"""OLERA static error and noise equations

Symbols follow doc/loop_analysis.rst: beta = VFB / VOUT, A_ota = Gm Rout, Vos is the
OTA's input-referred offset (VFB less VREF at zero GATE current) at a given gate voltage.
"""

import math

from model.numeric import integrate_density


def beta(vfb, vout):
    return vfb / vout


def vout(vref, vos, beta):
    """VOUT = (VREF + Vos) / beta"""
    return (vref + vos) / beta


def ota_gain(gm, rout):
    """A_ota = Gm Rout"""
    return gm * rout


def offset_step(dvgate, a_ota):
    """dVos = dVgate / A_ota, the offset change that moves the gate by dVgate"""
    return dvgate / a_ota


def load_step(dvos, beta):
    """dVOUT = dVos / beta for the load step, from the offset at each load's gate voltage"""
    return dvos / beta


def gate_tracking(gm_pass, gds_pass):
    """dVgate / dVIN at a fixed load and VOUT: 1 + gds / gm"""
    return 1.0 + gds_pass / gm_pass


def line_regulation(supply_sensitivity, tracking, a_ota, beta):
    """dVOUT / dVIN = (dVos/dVIN at a gate that follows VIN + (tracking - 1) / A_ota) / beta

    supply_sensitivity is the offset's change per volt of VIN with the gate held at a fixed
    VSG; the second term is the extra gate swing that the pass device's gds asks for.
    """
    return (supply_sensitivity + (tracking - 1.0) / a_ota) / beta


def divider_line(vfb, beta, ratio_slope):
    """dVOUT / dVIN from the divider = -(VREF + Vos) / beta^2 dbeta/dVIN

    vfb is VREF + Vos and ratio_slope is dbeta/dVIN, the change of the ratio with its switch
    gates at VIN; this adds to line_regulation.
    """
    return -vfb / beta**2 * ratio_slope


def sigma_vout(sigma_vos, sigma_beta, beta, vout):
    """Random VOUT error: offset and divider ratio in quadrature

    dVOUT = dVos / beta - VOUT dbeta / beta
    """
    return math.hypot(sigma_vos / beta, vout * sigma_beta / beta)


def rejection_db(dvin, dvout):
    return 20.0 * math.log10(abs(dvin) / max(abs(dvout), 1e-12))


def density_at_vout(density_at_vfb, beta):
    """A density at the OTA input (V^2/Hz) seen at VOUT: S / beta^2"""
    return density_at_vfb / beta**2


def output_noise(frequency, densities_at_vfb, beta):
    """RMS output noise from each block's density at the OTA input, summed in power"""
    total = sum(densities_at_vfb)
    return math.sqrt(integrate_density(frequency, density_at_vout(total, beta)))


def agreement_ratio(model_step, transistor_step, floor=0.3e-3, fraction=0.25):
    """|model - transistors| / max(0.3 mV, 25 % of the transistors' step)"""
    return abs(model_step - transistor_step) / max(floor, fraction * abs(transistor_step))
