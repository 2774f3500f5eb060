#!/usr/bin/env python3
from pathlib import Path

import numpy as np
import scipy.optimize
import skrf

HERE = Path(__file__).resolve().parent
NETLIST = HERE / "channel.spice"

# LINE
Z_ODD = 50.0          # ohm, half of the differential impedance
Z_EVEN = 60.0         # ohm
TRACE_DELAY = 580e-12 # s, lossless part and ladder together
LADDER_DELAY = 150e-12 # s
SECTIONS = 20
R_DC = 1.2            # ohm a side, whole trace
SKIN_SHARE = 0.45     # of the trace loss at 5 GHz, the rest is dielectric

# CONNECTOR
CONNECTOR_Z = 42.0
CONNECTOR_DELAY = 15e-12
STUB_Z = 55.0
STUB_DELAY = 6e-12    # quarter wave near 42 GHz

# PADS
PAD_CAP = 200e-15     # pad and ESD, each pin

# FIT
TARGET_FREQ = 5e9
TARGET_SDD21_DB = -7.0
SKIN_CORNERS = (0.3e9, 2.5e9, 20e9)
DIELECTRIC_CORNERS = (0.5e9, 5e9, 25e9)
FIT_BAND = np.geomspace(50e6, 20e9, 200)


def branch_basis(freqs, corners):
    """Real part of an R-L or R-C branch of unit high-frequency value."""
    ratio = (freqs[:, None] / np.asarray(corners)[None, :]) ** 2
    return ratio / (1.0 + ratio)


def fit_branches(target, corners):
    """High-frequency values and corners of the branches that the fit keeps."""
    values, _ = scipy.optimize.nnls(branch_basis(FIT_BAND, corners), target)
    keep = values > 0
    return values[keep], np.asarray(corners)[keep]


class Ladder:
    """Element values of the whole lossy ladder for a given loss scale."""

    def __init__(self, scale):
        self.scale = scale
        trace_loss_np = scale * abs(TARGET_SDD21_DB) / 8.686

        # skin branches, R rising as sqrt(f)
        skin_r_5g = 2 * Z_ODD * SKIN_SHARE * trace_loss_np
        self.skin_r, corners = fit_branches(skin_r_5g * np.sqrt(FIT_BAND / TARGET_FREQ), SKIN_CORNERS)
        self.skin_l = self.skin_r / (2 * np.pi * corners)

        # dielectric branches, G rising with f
        dielectric_g_5g = 2 / Z_ODD * (1 - SKIN_SHARE) * trace_loss_np
        self.diel_g, corners = fit_branches(dielectric_g_5g * FIT_BAND / TARGET_FREQ, DIELECTRIC_CORNERS)
        self.diel_c = self.diel_g / (2 * np.pi * corners)

        # reactive part set so that both modes hit their impedance at 5 GHz
        omega = 2 * np.pi * TARGET_FREQ
        skin_x = np.imag(self.skin_z(TARGET_FREQ)) / omega
        diel_b = np.imag(self.diel_y(TARGET_FREQ)) / omega
        l_odd = Z_ODD * LADDER_DELAY - skin_x
        l_even = Z_EVEN * LADDER_DELAY - skin_x
        self.l_self = (l_odd + l_even) / 2
        self.l_mutual = (l_even - l_odd) / 2
        self.c_ground = LADDER_DELAY / Z_EVEN - diel_b
        self.c_mutual = (LADDER_DELAY / Z_ODD - LADDER_DELAY / Z_EVEN) / 2
        if self.c_ground <= 0 or min(l_odd, l_even) <= 0:
            raise ValueError("loss too high for the ladder length")

    def skin_z(self, freq):
        jw = 2j * np.pi * np.asarray(freq, dtype=float)[..., None]
        return np.sum(self.skin_r * jw * self.skin_l / (self.skin_r + jw * self.skin_l), axis=-1)

    def diel_y(self, freq):
        jw = 2j * np.pi * np.asarray(freq, dtype=float)[..., None]
        return np.sum(jw * self.diel_c / (1 + jw * self.diel_c / self.diel_g), axis=-1)


# ABCD MODEL
def line_abcd(freqs, z0, delay):
    theta = 2 * np.pi * freqs * delay
    out = np.zeros((len(freqs), 4, 4), complex)
    for k in range(2):
        out[:, k, k] = np.cos(theta)
        out[:, k, k + 2] = 1j * z0 * np.sin(theta)
        out[:, k + 2, k] = 1j * np.sin(theta) / z0
        out[:, k + 2, k + 2] = np.cos(theta)
    return out


def shunt_abcd(y):
    out = np.tile(np.eye(4, dtype=complex), (len(y), 1, 1))
    out[:, 2:, :2] = y
    return out


def series_abcd(z):
    out = np.tile(np.eye(4, dtype=complex), (len(z), 1, 1))
    out[:, :2, 2:] = z
    return out


def pair(self_part, mutual_part):
    return np.stack([np.stack([self_part, mutual_part], -1),
                     np.stack([mutual_part, self_part], -1)], -2)


def stub_y(freqs):
    # A hair of loss keeps the open stub finite at its quarter wave.
    theta = 2 * np.pi * freqs * STUB_DELAY * (1 - 1e-9j)
    y = 1j * np.tan(theta) / STUB_Z
    return pair(y, np.zeros_like(y))


def ladder_abcd(freqs, ladder):
    omega = 2 * np.pi * freqs
    n = SECTIONS
    z_self = (R_DC + ladder.skin_z(freqs)) / n + 1j * omega * ladder.l_self / n
    z_series = pair(z_self, 1j * omega * ladder.l_mutual / n)
    y_self = (1j * omega * ladder.c_ground + ladder.diel_y(freqs)) / n
    y_mutual = 1j * omega * ladder.c_mutual / n
    y_shunt = pair(y_self + y_mutual, -y_mutual)
    half = shunt_abcd(y_shunt / 2)
    section = half @ series_abcd(z_series) @ half
    return np.linalg.matrix_power(section, n)


def channel_abcd(freqs, ladder):
    pad = shunt_abcd(pair(1j * 2 * np.pi * freqs * PAD_CAP, np.zeros(len(freqs))))
    return (pad
            @ line_abcd(freqs, Z_ODD, TRACE_DELAY - LADDER_DELAY)
            @ shunt_abcd(stub_y(freqs))
            @ line_abcd(freqs, CONNECTOR_Z, CONNECTOR_DELAY)
            @ ladder_abcd(freqs, ladder)
            @ pad)


def abcd_to_network(freqs, abcd, z0=50.0):
    """Single-ended 4-port with ports txp, txn, rxp, rxn."""
    s = np.zeros((len(freqs), 4, 4), complex)
    for index, t in enumerate(abcd):
        # unknowns V1 (2), I1 (2), V2 (2), I2 out of the far end (2)
        system = np.zeros((8, 8), complex)
        system[:4, :4] = -np.eye(4)
        system[:4, 4:] = t
        system[4:6, 0:2] = np.eye(2)
        system[4:6, 2:4] = z0 * np.eye(2)
        system[6:8, 4:6] = np.eye(2)
        system[6:8, 6:8] = -z0 * np.eye(2)
        drive = np.zeros((8, 4), complex)
        drive[4:, :] = 2 * np.sqrt(z0) * np.eye(4)
        v1, i1, v2, i2 = np.split(np.linalg.solve(system, drive), 4)
        reflected = np.vstack([v1 - z0 * i1, v2 + z0 * i2]) / (2 * np.sqrt(z0))
        s[index] = reflected
    return skrf.Network(frequency=skrf.Frequency.from_f(freqs, unit="Hz"), s=s, z0=z0)


def mixed_mode(freqs, ladder):
    network = abcd_to_network(freqs, channel_abcd(freqs, ladder))
    network.se2gmm(p=2)
    return network


def sdd21_db(freqs, ladder):
    return 20 * np.log10(np.abs(mixed_mode(np.atleast_1d(freqs), ladder).s[:, 1, 0]))


def tuned_ladder():
    def error(scale):
        return sdd21_db(TARGET_FREQ, Ladder(scale))[0] - TARGET_SDD21_DB
    return Ladder(scipy.optimize.brentq(error, 0.3, 1.5, xtol=1e-6))


# NETLIST
def fmt(value):
    return f"{value:.6g}"


def netlist(ladder):
    n = SECTIONS
    lines = [
        "* klorx channel: line-card trace and mezzanine connector, differential",
        "* Generated by channel/gen_channel.py. Do not edit, change the generator and rerun it.",
        f"* SDD21 {TARGET_SDD21_DB:.1f} dB at {TARGET_FREQ / 1e9:g} GHz, "
        f"flight delay {(TRACE_DELAY + CONNECTOR_DELAY) * 1e12:.0f} ps between the pads",
        ".subckt channel txp txn rxp rxn",
        "",
        "* PADS AND ESD",
        f"Cpadtxp txp 0 {fmt(PAD_CAP)}",
        f"Cpadtxn txn 0 {fmt(PAD_CAP)}",
        f"Cpadrxp rxp 0 {fmt(PAD_CAP)}",
        f"Cpadrxn rxn 0 {fmt(PAD_CAP)}",
        "",
        "* FLIGHT DELAY",
    ]
    for side in "pn":
        lines.append(f"Tflight{side} tx{side} 0 con{side} 0 Z0={fmt(Z_ODD)} "
                     f"TD={fmt(TRACE_DELAY - LADDER_DELAY)} rel=10")

    lines += ["", "* CONNECTOR AND STUB"]
    for side in "pn":
        lines.append(f"Tstub{side} con{side} 0 stub{side} 0 Z0={fmt(STUB_Z)} TD={fmt(STUB_DELAY)} rel=10")
        lines.append(f"Tcon{side} con{side} 0 {side}0 0 Z0={fmt(CONNECTOR_Z)} "
                     f"TD={fmt(CONNECTOR_DELAY)} rel=10")

    lines += ["", "* LOSSY LADDER"]
    r_dc = R_DC / n
    l_self = ladder.l_self / n
    coupling = ladder.l_mutual / ladder.l_self
    for i in range(n + 1):
        share = 0.5 if i in (0, n) else 1.0
        for side in "pn":
            node = f"{side}{i}" if i < n else f"rx{side}"
            lines.append(f"Cg{side}{i} {node} 0 {fmt(share * ladder.c_ground / n)}")
            for k, (g, c) in enumerate(zip(ladder.diel_g, ladder.diel_c)):
                lines.append(f"Rd{side}{i}_{k} {node} d{side}{i}_{k} {fmt(n / (share * g))}")
                lines.append(f"Cd{side}{i}_{k} d{side}{i}_{k} 0 {fmt(share * c / n)}")
        node_p, node_n = (f"p{i}", f"n{i}") if i < n else ("rxp", "rxn")
        lines.append(f"Cm{i} {node_p} {node_n} {fmt(share * ladder.c_mutual / n)}")
        if i == n:
            break

        for side in "pn":
            start = f"{side}{i}"
            end = f"{side}{i + 1}" if i + 1 < n else f"rx{side}"
            chain = [start, f"{side}{i}a", f"{side}{i}b"]
            lines.append(f"Rs{side}{i} {chain[0]} {chain[1]} {fmt(r_dc)}")
            lines.append(f"L{side}{i} {chain[1]} {chain[2]} {fmt(l_self)}")
            skins = list(zip(ladder.skin_r, ladder.skin_l))
            for k, (r, l) in enumerate(skins):
                tail = end if k == len(skins) - 1 else f"{side}{i}s{k}"
                lines.append(f"Rk{side}{i}_{k} {chain[-1]} {tail} {fmt(r / n)}")
                lines.append(f"Lk{side}{i}_{k} {chain[-1]} {tail} {fmt(l / n)}")
                chain.append(tail)
        lines.append(f"K{i} Lp{i} Ln{i} {fmt(coupling)}")
        lines.append("")

    lines += [".ends channel", ""]
    return "\n".join(lines)


def main():
    ladder = tuned_ladder()
    NETLIST.write_text(netlist(ladder))
    print(f"loss_scale = {ladder.scale:.4f}")
    print(f"sdd21_5g_db = {sdd21_db(TARGET_FREQ, ladder)[0]:.3f}")
    print(f"flight_delay_ps = {(TRACE_DELAY + CONNECTOR_DELAY) * 1e12:.0f}")


if __name__ == "__main__":
    main()
