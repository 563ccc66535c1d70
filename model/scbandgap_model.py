"""Behavioural model of scbandgap, with its parameters taken from block runs."""

import math
from dataclasses import dataclass, replace

import numpy as np

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15
T0_C = 27.0
AREA_RATIO = 8.0  # q2 of 256 units against q1 of 32
CODES = 32


class ModelError(ValueError):
    """Block-run data that the model cannot be built from."""


def thermal_voltage(temp_c):
    return BOLTZMANN * (np.asarray(temp_c, dtype=float) + KELVIN) / CHARGE


def _curve(temps, values, name, least=3):
    temps = np.asarray(temps, dtype=float)
    values = np.asarray(values, dtype=float)
    if temps.shape != values.shape or temps.ndim != 1 or len(temps) < least:
        raise ModelError(f"{name}: need at least {least} points, with one value a temperature")
    if not (np.all(np.isfinite(temps)) and np.all(np.isfinite(values))):
        raise ModelError(f"{name}: non-finite value")
    if np.any(np.diff(temps) <= 0):
        raise ModelError(f"{name}: temperatures must rise")
    return temps, values


@dataclass(frozen=True)
class DiodeLaw:
    """Veb(T) = Vg0 (1 - T/T0) + Veb0 T/T0 - eta VT ln(T/T0), Q1 at its PTAT bias.

    Fitted to the dc temperature run of ptat_bias, vbe_gen and vcm_gen (benches/model_diodes.sp).
    """

    vg0: float
    veb0: float
    eta: float
    residual_v: float = 0.0

    def veb(self, temp_c):
        ratio = (np.asarray(temp_c, dtype=float) + KELVIN) / (T0_C + KELVIN)
        return (self.vg0 * (1 - ratio) + self.veb0 * ratio
                - self.eta * thermal_voltage(temp_c) * np.log(ratio))

    @classmethod
    def fit(cls, temps, veb):
        temps, veb = _curve(temps, veb, "Veb of Q1", least=4)
        ratio = (temps + KELVIN) / (T0_C + KELVIN)
        basis = np.column_stack([1 - ratio, ratio, -thermal_voltage(temps) * np.log(ratio)])
        (vg0, veb0, eta), *_ = np.linalg.lstsq(basis, veb, rcond=None)
        law = cls(float(vg0), float(veb0), float(eta))
        residual = float(np.max(np.abs(law.veb(temps) - veb)))
        if not 0.3 < veb0 < 1.0 or not 0.8 < vg0 < 1.5:
            raise ModelError(f"Veb of Q1 gives an implausible fit: Veb0 {veb0:.4f} V, "
                             f"Vg0 {vg0:.4f} V")
        return replace(law, residual_v=residual)


@dataclass(frozen=True)
class DeltaVbe:
    """dVbe(T) = n VT ln(8 rho(T)), with rho = I1/I2 the vb1/vb2 mirror's ratio.

    n is fitted, and rho read, in the same run as Veb (benches/model_diodes.sp).
    """

    ideality: float
    mirror_temps: tuple
    mirror_ratio: tuple
    residual_v: float = 0.0

    def rho(self, temp_c):
        return np.interp(temp_c, self.mirror_temps, self.mirror_ratio)

    def dvbe(self, temp_c):
        return self.ideality * thermal_voltage(temp_c) * np.log(AREA_RATIO * self.rho(temp_c))

    @classmethod
    def fit(cls, temps, dvbe, mirror):
        temps, dvbe = _curve(temps, dvbe, "delta-Vbe")
        _, mirror = _curve(temps, mirror, "mirror ratio")
        if np.any(mirror <= 0) or np.any(dvbe <= 0):
            raise ModelError("delta-Vbe and the mirror ratio must be positive")
        ideal = thermal_voltage(temps) * np.log(AREA_RATIO * mirror)
        ideality = float(np.dot(ideal, dvbe) / np.dot(ideal, ideal))
        if not 0.9 < ideality < 1.2:
            raise ModelError(f"delta-Vbe gives an implausible ideality of {ideality:.4f}")
        law = cls(ideality, tuple(temps), tuple(mirror))
        return replace(law, residual_v=float(np.max(np.abs(law.dvbe(temps) - dvbe))))


@dataclass(frozen=True)
class Network:
    """Ct of each side at every code, Cf, and all that loads each summing node (farads).

    Cf is all that ties a summing node to its output in phi2. Its part co couples the output
    net to the summing node outside the capacitor, so it holds vcm in phi1, not the diode voltage.
    Each is read from ac runs of sc_core, extracted once drawn (benches/model_caps.sp).
    """

    ct_p: tuple
    ct_n: tuple
    cf_p: float
    cf_n: float
    csum_p: float
    csum_n: float
    co_p: float = 0.0
    co_n: float = 0.0

    def __post_init__(self):
        if len(self.ct_p) != CODES or len(self.ct_n) != CODES:
            raise ModelError(f"Ct needs {CODES} codes a side")
        values = list(self.ct_p) + list(self.ct_n) + [self.cf_p, self.cf_n]
        if not all(math.isfinite(value) and value > 0 for value in values):
            raise ModelError("capacitances must be finite and positive")
        if self.csum_p <= self.ct_p[16] + self.cf_p or self.csum_n <= self.ct_n[16] + self.cf_n:
            raise ModelError("a summing node holds less than its Ct and Cf")
        if not (0 <= self.co_p < self.cf_p and 0 <= self.co_n < self.cf_n):
            raise ModelError("output coupling must be positive and below Cf")

    def gain(self, code):
        """2Ct/Cf as the two sides give it: Ctp/Cfp + Ctn/Cfn."""
        return self.ct_p[code] / self.cf_p + self.ct_n[code] / self.cf_n

    def veb_weight(self):
        """Share of Cf whose output plate held the diode voltage in phi1."""
        return 0.5 * (1 - self.co_p / self.cf_p + 1 - self.co_n / self.cf_n)

    def feedback(self):
        """Feedback factor of each side in phi2, Cf over the summing node's whole capacitance."""
        return self.cf_p / self.csum_p, self.cf_n / self.csum_n


@dataclass(frozen=True)
class Amplifier:
    """Large-signal dc gain of fd_ota from vcm to the output level, against temperature.

    Read from fd_ota with its bias held at the phi2 output levels (benches/model_ota.sp).
    """

    temps: tuple
    gain: tuple

    def __post_init__(self):
        temps, gain = _curve(self.temps, self.gain, "ota gain", least=1)
        if np.any(gain <= 1):
            raise ModelError("ota gain must exceed 1")

    def at(self, temp_c):
        return np.interp(temp_c, self.temps, self.gain)


def _shape(shape, temp_c):
    """A term's temperature shape, 1 at 27 C; none means the same at every temperature."""
    if not shape:
        return 1.0
    temps, values = shape
    return np.interp(temp_c, temps, values)


@dataclass(frozen=True)
class Mismatch:
    """One part's deviations from the nominal design, each at 27 C with its temperature shape."""

    veb_v: float = 0.0
    veb_shape: tuple = ()
    mirror: float = 0.0
    mirror_shape: tuple = ()
    area: float = 0.0
    gain: float = 0.0
    injection_v: float = 0.0


@dataclass(frozen=True)
class Reference:
    """Vout(T, code) = G(T) [w Veb1(T) + (Ctp/Cfp + Ctn/Cfn) dVbe(T)] + Vinj.

    w = 1 - Co/Cf is the share of Cf that sampled Veb. G = 1/(1 + 1/(A beta)) is the finite-gain
    loss. Vinj = -(qp/Cfp - qn/Cfn) is the charge that the phi1 summing-node switches leave
    behind, which phi2 moves onto Cf.
    """

    diode: DiodeLaw
    delta: DeltaVbe
    network: Network
    amplifier: Amplifier
    injection_v: float
    mismatch: Mismatch = Mismatch()

    def finite_gain(self, temp_c):
        beta_p, beta_n = self.network.feedback()
        beta = 0.5 * (beta_p + beta_n)
        return 1 / (1 + 1 / (self.amplifier.at(temp_c) * beta))

    def veb(self, temp_c):
        part = self.mismatch
        return self.diode.veb(temp_c) + part.veb_v * _shape(part.veb_shape, temp_c)

    def dvbe(self, temp_c):
        # mirror and emitter-area errors enter the logarithm as ln(I1/I2) and ln(A2/A1)
        part = self.mismatch
        ratio_error = part.mirror * _shape(part.mirror_shape, temp_c) + part.area
        return self.delta.dvbe(temp_c) + (self.delta.ideality * thermal_voltage(temp_c)
                                          * ratio_error)

    def output(self, temp_c, code):
        gain = self.network.gain(code) * (1 + self.mismatch.gain)
        ideal = self.network.veb_weight() * self.veb(temp_c) + gain * self.dvbe(temp_c)
        return (self.finite_gain(temp_c) * ideal + self.injection_v
                + self.mismatch.injection_v)

    def sample_noise_v(self, temp_c):
        """kT/C of the two summing nodes, referred through Cf to the differential output."""
        kt = BOLTZMANN * (temp_c + KELVIN)
        net = self.network
        return math.sqrt(kt * net.csum_p / net.cf_p ** 2 + kt * net.csum_n / net.cf_n ** 2)


def injection_offset(step_p_v, step_n_v, network):
    """Differential output shift from the summing-node steps as phi1 opens.

    The steps come from sc_core with phi1 opening (benches/model_switch.sp).
    """
    charge_p = step_p_v * network.csum_p
    charge_n = step_n_v * network.csum_n
    return -(charge_p / network.cf_p - charge_n / network.cf_n)


SWEEP_C = np.arange(-40.0, 125.0 + 0.1, 5.0)
