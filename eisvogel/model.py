"""Behavioural model of the chain: gain, noise figure and supply current against the trim code.

The chain is solved as nodal equations at one frequency. Each block enters as the two-port that its
own simulation measured (admittances Y and short-circuit noise currents), each inductor as its
impedance, and the source, its 50 ohm and the 200 fF load as the specification gives them.

    nodes   rfin, rfdc, gate, stage1, inter, tank, out
    source  EMF Vs through Rs into rfin (Norton: Vs / Rs, admittance 1 / Rs)
    DC block  1 / Z_dcb between rfin and rfdc, its plates' Y_dcb_in at rfin and Y_dcb_out at rfdc
    Lg      1 / Z_Lg between rfdc and gate
    lna_in  Y_in between gate and stage1        L3  1 / Z_L3 between stage1 and inter
    lna_gm2 Y_gm2 between inter and tank        Ld  1 / Z_Ld from tank to AC ground
    lna_buf Y_buf between tank and out          load  j w C_load at out, wire loads at their nets

    gain = |v(out)| / (Vs / 2)
    F    = sum over sources of |Z_out,k|^2 S_k  /  (source's part)  (Friis, in one matrix)
    IDD  = I_legs(code) + I_pair(code) + I_well(code)

lna_in is measured at a few codes only; between them its admittances are interpolated in the code and
the pair's current log-linearly, as it is exponential in the body bias. The well's current, which
changes sign near code 0, is interpolated linearly.
"""

import math
from dataclasses import dataclass, field

import numpy as np

BOLTZMANN = 1.380649e-23
T0_KELVIN = 290.0
SOURCE_OHM = 50.0
LOAD_F = 200e-15
F_CARRIER = 2.44e9

NODES = ("rfin", "rfdc", "gate", "stage1", "inter", "tank", "out")


@dataclass
class TwoPort:
    """Y matrix (port 1, port 2) and short-circuit noise currents: S1, S2 in A^2/Hz, C12 = <i1 i2*>."""
    y: np.ndarray
    s1: float
    s2: float
    c12: complex

    def __post_init__(self):
        self.y = np.asarray(self.y, dtype=complex)
        if self.y.shape != (2, 2):
            raise ValueError("a two-port needs a 2 x 2 Y matrix")
        if not (self.s1 >= 0 and self.s2 >= 0):
            raise ValueError("noise densities must not be negative")

    def noise_matrix(self):
        return np.array([[self.s1, self.c12], [np.conj(self.c12), self.s2]], dtype=complex)


@dataclass
class PairAtCode:
    """lna_in at one code: its two-port, the pair's supply current and the p-well's current (A)."""
    two_port: TwoPort
    i_pair: float
    i_well: float


@dataclass
class Blocks:
    """Everything the model takes from the block simulations at one corner."""
    temp_c: float
    pair: dict                 # code -> PairAtCode, at a few codes
    gm2: TwoPort
    buf: TwoPort
    z_lg: complex
    z_l3: complex
    z_ld: complex
    i_legs: dict               # code -> supply current of every leg beside the pair (A)
    z_dcb: complex             # the DC block ahead of Lg, series part
    y_dcb_in: complex = 0j     # its shunt admittance at rfin (plates to substrate)
    y_dcb_out: complex = 0j    # and at rfdc
    pw: dict = field(default_factory=dict)           # code -> p-well voltage (V)
    wire_f: dict = field(default_factory=dict)       # net -> wire load (F)
    frequency: float = F_CARRIER


def _interpolate(codes, values, code, log=False):
    """Value at a code from a few measured codes: linear in the code, or in log(value)."""
    codes = np.asarray(codes, dtype=float)
    values = np.asarray(values)
    if not codes.min() <= code <= codes.max():
        raise ValueError(f"code {code} lies outside the measured codes {codes.min():g} to {codes.max():g}")
    if log:
        return float(np.exp(np.interp(code, codes, np.log(values.astype(float)))))
    if np.iscomplexobj(values):
        return np.interp(code, codes, values.real) + 1j * np.interp(code, codes, values.imag)
    return float(np.interp(code, codes, values))


class Model:
    def __init__(self, blocks, code_shift=0.0):
        self.blocks = blocks
        self.codes = sorted(blocks.pair)
        # a shift of the pair's code, as mismatch of the pair acts like a change of its body bias
        self.code_shift = code_shift

    # lna_in between its measured codes

    def pair(self, code):
        code = min(max(code + self.code_shift, self.codes[0]), self.codes[-1])
        at = [self.blocks.pair[c] for c in self.codes]
        y = np.array([[_interpolate(self.codes, [p.two_port.y[i, j] for p in at], code) for j in range(2)]
                      for i in range(2)])
        noise = {name: _interpolate(self.codes, [getattr(p.two_port, name) for p in at], code)
                 for name in ("s1", "s2", "c12")}
        return PairAtCode(TwoPort(y, float(np.real(noise["s1"])), float(np.real(noise["s2"])), noise["c12"]),
                          _interpolate(self.codes, [p.i_pair for p in at], code, log=True),
                          _interpolate(self.codes, [p.i_well for p in at], code))

    # supply current

    def idd_ma(self, code):
        legs = sorted(self.blocks.i_legs)
        pair = self.pair(code)
        return (_interpolate(legs, [self.blocks.i_legs[c] for c in legs], code) + pair.i_pair + pair.i_well) * 1e3

    # the chain's nodal equations

    def _matrix(self, code):
        b = self.blocks
        w = 2 * math.pi * b.frequency
        index = {name: k for k, name in enumerate(NODES)}
        matrix = np.zeros((len(NODES), len(NODES)), dtype=complex)

        def two_port(node1, node2, y):
            ports = (index[node1], index[node2])
            for i in range(2):
                for j in range(2):
                    matrix[ports[i], ports[j]] += y[i, j]

        def series(node1, node2, z):
            two_port(node1, node2, np.array([[1, -1], [-1, 1]]) / z)

        y_source = 1 / SOURCE_OHM
        matrix[index["rfin"], index["rfin"]] += y_source
        series("rfin", "rfdc", b.z_dcb)
        matrix[index["rfin"], index["rfin"]] += b.y_dcb_in
        matrix[index["rfdc"], index["rfdc"]] += b.y_dcb_out
        series("rfdc", "gate", b.z_lg)
        two_port("gate", "stage1", self.pair(code).two_port.y)
        series("stage1", "inter", b.z_l3)
        two_port("inter", "tank", b.gm2.y)
        matrix[index["tank"], index["tank"]] += 1 / b.z_ld
        two_port("tank", "out", b.buf.y)
        matrix[index["out"], index["out"]] += 1j * w * LOAD_F
        for net, farad in b.wire_f.items():
            if net in index:
                matrix[index[net], index[net]] += 1j * w * farad
        return matrix, index, y_source

    def response(self, code):
        """Node voltages for a 1 V source EMF, and the transimpedances from each node to out."""
        matrix, index, y_source = self._matrix(code)
        drive = np.zeros(len(NODES), dtype=complex)
        drive[index["rfin"]] = y_source
        nodes = np.linalg.solve(matrix, drive)
        # row `out` of the inverse: v(out) for 1 A into each node
        to_out = np.linalg.solve(matrix.T, np.eye(len(NODES))[index["out"]])
        return dict(zip(NODES, nodes)), dict(zip(NODES, to_out)), y_source

    def gain_db(self, code):
        nodes, _, _ = self.response(code)
        return 20 * math.log10(abs(nodes["out"]) / 0.5)

    def noise_parts(self, code):
        """Each source's output noise density (V^2/Hz): the source, the DC block with Lg, L3, Ld and the three blocks."""
        b = self.blocks
        kelvin = b.temp_c + 273.15
        nodes, to_out, y_source = self.response(code)
        series_gain = abs(nodes["out"]) ** 2              # v(out) per volt in series with the source

        def block(node1, node2, two_port):
            z = np.array([to_out[node1], to_out[node2]])
            return float(np.real(z @ two_port.noise_matrix() @ np.conj(z)))

        def series_branch(node1, node2, impedance):
            # a series resistor's noise voltage e drives e / Z from node1 into node2
            return 4 * BOLTZMANN * kelvin * impedance.real * abs((to_out[node2] - to_out[node1]) / impedance) ** 2

        return {
            "source": 4 * BOLTZMANN * T0_KELVIN * SOURCE_OHM * series_gain,
            "lg": series_branch("rfin", "rfdc", b.z_dcb) + series_branch("rfdc", "gate", b.z_lg),
            "pair": block("gate", "stage1", self.pair(code).two_port),
            "l3": series_branch("stage1", "inter", b.z_l3),
            "gm2": block("inter", "tank", b.gm2),
            "ld": 4 * BOLTZMANN * kelvin * b.z_ld.real * abs(to_out["tank"] / b.z_ld) ** 2,
            "buf": block("tank", "out", b.buf),
        }

    def noise_factor(self, code):
        parts = self.noise_parts(code)
        return sum(parts.values()) / parts["source"]

    def nf_db(self, code):
        return 10 * math.log10(self.noise_factor(code))

    def shifted(self, code_shift):
        return Model(self.blocks, self.code_shift + code_shift)
