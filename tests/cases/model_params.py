"""Loop model parameters with round numbers near the plan's start values, for tests."""


def synthetic(kmir=4.0):
    isum0, step = 180e-6, 11e-6
    bands = []
    for code in range(32):
        idac = isum0 - 60e-6 + step * code
        iprop = 0.0525 * idac * kmir
        iint_lo, iint_hi = 35e-6, 60e-6
        bands.append({"code": code, "isum_lo": idac + iprop + iint_lo, "isum_hi": idac + iprop + iint_hi,
                      "idac": idac, "ipre": iprop / kmir, "iprop": iprop, "iint_lo": iint_lo,
                      "iint_hi": iint_hi, "vl": 0.7, "vh": 0.95, "vdda": 1.65})
    table = [(0.3 + 0.05 * index, max(1e-4 * (0.3 + 0.05 * index - 0.35), 0.0) + 1e-9 * index) for index in range(25)]
    slope_i, slope_p = 1 / 23, 1 / 40
    icp_detector = slope_i * 300e-6
    icpp_detector = slope_p * 300e-6
    flat = lambda current: [(length, current) for length in (12.5e-12, 42.5e-12, 105e-12, 225e-12)]
    return {
        "bands": bands, "f0": 1.025e9, "k1": 7.0e12, "k2": 0.0,
        "pumps": {"icpi_up": (slope_i, 0.0), "icpi_dn": (slope_i, 0.0),
                  "icpp_up": (slope_p, 0.0), "icpp_dn": (slope_p, 0.0)},
        "kmir": kmir, "tau_p": 10e-9, "gm": 1e-4, "cint": 12.5e-12, "vl": 0.7, "vh": 0.95,
        "v_top": 1.45, "v_bottom": 0.3, "iint_table": table,
        "i_vdda0": 3e-3, "i_vdda_per_isum": 2.0, "i_vlv": 140e-6,
        "detector": {"icpi": icp_detector, "icpp": icpp_detector, "isum": 300e-6,
                     "integral": {"slope_small": icp_detector, "slope_large": icp_detector,
                                  "lead": flat(icp_detector), "lag": flat(icp_detector), "offset_c": 0.0},
                     "proportional": {"slope_small": icpp_detector, "slope_large": icpp_detector,
                                      "lead": flat(icpp_detector), "lag": flat(icpp_detector), "offset_c": 0.0}},
        "vdd": 1.8, "vlv": 1.2,
    }
