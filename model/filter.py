"""Differential half-circuit of the Gm-C ladder: nodal equations, response, noise and trim."""
from dataclasses import dataclass

import numpy as np

from milan import measure

BOLTZMANN = 1.380649e-23
REFERENCE_HZ = 10.0
MAINS_HZ = 60.0
BAND_HZ = (59.0, 61.0)


def ac_points(spec):
    """Frequencies of an ngspice .ac sweep such as 'ac dec 100 1 200' or 'ac lin 21 59 61'.

    ngspice 45 spaces a dec sweep so that it ends exactly at its stop frequency.
    """
    kind, count, start, stop = _sweep(spec, "ac")
    if kind == "lin":
        return np.linspace(start, stop, int(count))
    steps = int(np.floor(count * np.log10(stop / start) + 1e-9))
    return start * (stop / start) ** (np.arange(steps + 1) / steps)


def noise_points(spec):
    """Frequencies of an ngspice .noise sweep such as 'dec 20 0.5 40'.

    Unlike .ac, ngspice 45 steps a .noise sweep by exactly 10^(1/n) and stops below the stop
    frequency.
    """
    kind, count, start, stop = _sweep(spec, "")
    if kind != "dec":
        raise ValueError(f"only dec noise sweeps are read, not {spec!r}")
    steps = int(np.floor(count * np.log10(stop / start) + 1e-9))
    return start * 10.0 ** (np.arange(steps + 1) / count)


def _sweep(spec, analysis):
    words = spec.split()
    if analysis:
        if not words or words[0] != analysis:
            raise ValueError(f"{spec!r} is not an {analysis} sweep")
        words = words[1:]
    if len(words) != 4 or words[0] not in ("dec", "lin"):
        raise ValueError(f"cannot read the sweep {spec!r}")
    return words[0], float(words[1]), float(words[2]), float(words[3])


def solve(matrices, drive):
    """x of matrices[k] x = drive for every frequency k."""
    right = np.broadcast_to(drive, matrices.shape[:2])[..., None]
    return np.linalg.solve(matrices, right)[..., 0]


def power_law_integral(freq, density):
    """Integral of a positive density over freq, taken as a power law between points, as ngspice
    integrates its noise."""
    freq, density = np.asarray(freq, float), np.asarray(density, float)
    if freq.size < 2 or np.any(np.diff(freq) <= 0) or np.any(density <= 0):
        raise ValueError("need a rising sweep and a positive density")
    f0, f1, s0, s1 = freq[:-1], freq[1:], density[:-1], density[1:]
    exponent = np.log(s1 / s0) / np.log(f1 / f0)
    rise = exponent + 1.0
    flat = np.abs(rise) < 1e-10
    safe = np.where(flat, 1.0, rise)
    pieces = np.where(flat, s0 * f0 * np.log(f1 / f0),
                      s0 * f0 / safe * ((f1 / f0) ** safe - 1.0))
    return float(np.sum(pieces))


def input_referred_integral(freq, output, gain):
    """ngspice's integral of one source's input-referred noise.

    ngspice integrates each source's output density as a power law between points and refers each
    interval to the input by the power gain at its upper point, not by the gain along it. Where
    the gain falls steeply at the top of the band this reads well above the exact integral (42.3
    against 37.0 uVrms under the planted vbp diode fault at ss), so the model follows it to be
    compared with the noise bench.
    """
    freq, output, gain = (np.asarray(x, float) for x in (freq, output, gain))
    if freq.size < 2 or np.any(np.diff(freq) <= 0) or np.any(output <= 0) or np.any(gain <= 0):
        raise ValueError("need a rising sweep, a positive density and a positive gain")
    pieces = [power_law_integral(freq[k - 1:k + 1], output[k - 1:k + 1]) / gain[k]
              for k in range(1, freq.size)]
    return float(np.sum(pieces))


@dataclass(frozen=True)
class Figures:
    edge_hz: float
    rej60_db: float
    rej59_61_db: float
    gain10_db: float


class Filter:
    """The ladder's nodal equations Y(s) x = J for one set of element and OTA parameters.

    x holds the p-side voltage of each node above vcm, half the differential voltage. Every
    element and OTA is stamped on both sides and the two KCL equations of a node are averaged,
    so a symmetric ladder gives exactly the differential-mode equations.
    """

    def __init__(self, ladder, elements, otas, fixture):
        if len(otas) != len(ladder.otas):
            raise ValueError(f"need {len(ladder.otas)} OTA parameter sets, got {len(otas)}")
        self.ladder = ladder
        self.otas = list(otas)
        self.fixture = fixture
        self.index = {node: k for k, node in enumerate(ladder.nodes)}
        size = len(ladder.nodes)

        # GROUNDED AND FLOATING CAPACITANCE
        self.capacitance = np.zeros((size, size))
        for element in ladder.elements:
            if element.key not in elements:
                raise KeyError(f"no simulated value for {element.key} ({element.name})")
            self._stamp(self.capacitance, element.plus, element.minus, elements[element.key] / 2)

        # OTA PORTS
        # The input and output admittances were measured a side with a differential drive. The two
        # input pairs share their drains, so each pair's gates also draw current from the other's.
        self.conductance = np.zeros((size, size))
        for instance, ota in zip(ladder.otas, self.otas):
            out = self.index[instance.out.node]
            self.conductance[out, out] += ota.g_out
            self.capacitance[out, out] += ota.c_out
            a, b = instance.pair_a, instance.pair_b
            for into, by, g_in, c_in in ((a, a, ota.g_in_a, ota.c_in_a), (b, b, ota.g_in_b, ota.c_in_b),
                                         (a, b, ota.g_ab, ota.c_ab), (b, a, ota.g_ba, ota.c_ba)):
                sense = into.sign * by.sign
                self.conductance[self.index[into.node], self.index[by.node]] += sense * g_in
                self.capacitance[self.index[into.node], self.index[by.node]] += sense * c_in

        # FIXTURE
        source = self.index[ladder.input]
        self.conductance[source, source] += 1.0 / fixture.source_ohm
        self.capacitance[self.index[ladder.output], self.index[ladder.output]] += fixture.load_f

    def _stamp(self, matrix, plus, minus, value):
        """One element of admittance value between two single-ended nets, in the averaged KCL."""
        ends = [(self.index[t.node], t.sign) for t in (plus, minus) if t is not None]
        if len(ends) == 2:
            (a, sa), (b, sb) = ends
            matrix[a, a] += value
            matrix[b, b] += value
            matrix[a, b] -= sa * sb * value
            matrix[b, a] -= sa * sb * value
        elif len(ends) == 1:
            matrix[ends[0][0], ends[0][0]] += value

    def admittance(self, freq):
        """Y(j 2 pi f) for every frequency, shape (frequencies, nodes, nodes)."""
        freq = np.atleast_1d(np.asarray(freq, float))
        s = 2j * np.pi * freq[:, None, None]
        matrix = s * self.capacitance + self.conductance
        # Each pair's current into its own node: i = gm exp(-s delay) v, so -gm on the left.
        for instance, ota in zip(self.ladder.otas, self.otas):
            out = self.index[instance.out.node]
            for side, gm, delay in ((instance.pair_a, ota.gm_a, ota.delay_a),
                                    (instance.pair_b, ota.gm_b, ota.delay_b)):
                gain = instance.out.sign * side.sign * gm * np.exp(-s[:, 0, 0] * delay)
                matrix[:, out, self.index[side.node]] -= gain
        return matrix

    def response(self, freq):
        """v(outp, outn) over the differential source voltage, through the fixture's resistors."""
        freq = np.atleast_1d(np.asarray(freq, float))
        drive = np.zeros(len(self.ladder.nodes), complex)
        drive[self.index[self.ladder.input]] = 0.5 / self.fixture.source_ohm
        x = solve(self.admittance(freq), drive)
        return 2.0 * x[:, self.index[self.ladder.output]]

    def figures(self, sweep, band):
        """Edge, rejection at 60 Hz and least rejection from 59 to 61 Hz, as the ac bench reads them."""
        freq, band_freq = ac_points(sweep), ac_points(band)
        mag, band_mag = np.abs(self.response(freq)), np.abs(self.response(band_freq))
        reference = measure.gain_at(freq, mag, REFERENCE_HZ)
        return Figures(measure.edge_hz(freq, mag),
                       float(measure.db(reference / measure.gain_at(band_freq, band_mag, MAINS_HZ))),
                       measure.band_rejection_db(band_freq, band_mag, reference, *BAND_HZ),
                       float(measure.db(reference)))

    def edge(self, sweep):
        freq = ac_points(sweep)
        return measure.edge_hz(freq, np.abs(self.response(freq)))

    def output_noise(self, freq, noises, temperature):
        """Noise densities at v(outp, outn) in V^2/Hz, by source and by white and flicker part.

        Each OTA's noise is a current i = gm_a v_n between its two outputs, driving its own node.
        The fixture's two resistors add 4kT 2R in series with the source.
        """
        freq = np.atleast_1d(np.asarray(freq, float))
        if len(noises) != len(self.otas):
            raise ValueError(f"need {len(self.otas)} noise sets, got {len(noises)}")
        matrix = self.admittance(freq)
        gain = np.abs(self.response(freq)) ** 2
        densities = {}
        for instance, ota, noise in zip(self.ladder.otas, self.otas, noises):
            drive = np.zeros(len(self.ladder.nodes), complex)
            drive[self.index[instance.out.node]] = 0.5 * instance.out.sign
            transfer = np.abs(2.0 * solve(matrix, drive)[:, self.index[self.ladder.output]]) ** 2
            densities[f"{instance.name} white"] = transfer * ota.gm_a ** 2 * noise.white
            densities[f"{instance.name} flicker"] = transfer * ota.gm_a ** 2 * noise.white * noise.corner / freq
        kelvin = temperature + 273.15
        densities["source resistors"] = gain * 4 * BOLTZMANN * kelvin * 2 * self.fixture.source_ohm
        return densities, gain

    def noise_spectra(self, freq, noises, temperature):
        """Input-referred noise densities (V^2/Hz of the differential source) by source."""
        densities, gain = self.output_noise(freq, noises, temperature)
        return {name: density / gain for name, density in densities.items()}

    def noise_rms(self, spec, noises, temperature):
        """Input-referred noise over the sweep in Vrms, integrated as ngspice integrates inoise_total."""
        freq = noise_points(spec)
        densities, gain = self.output_noise(freq, noises, temperature)
        return float(np.sqrt(sum(input_referred_integral(freq, density, gain)
                                 for density in densities.values() if np.all(density > 0))))


def trim_code(edge_of_code):
    """The code whose 27 C edge lies nearest 45 Hz, by the bisection that the benches use."""
    return measure.search_code(edge_of_code, 16)

