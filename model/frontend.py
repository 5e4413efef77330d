"""Bias, ramp and comparator: the ramp pulse against temperature.

The bias current is I = n*VT*ln(K)/R, and its mirrored copy charges the ramp capacitor C
at a slope S = I/C from the start voltage V0 (S here is the mean slope up to vref). The comparator trips a delay t_d after the
ramp crosses vref, which holds its offset as well, so the pulse is

    W = (vref - V0)/S + t_d

S/T carries the curvature of R and n, and is fitted with t_d as cubics in T over the
nine simulated temperatures.
"""

import numpy as np

from . import measure, ngspice

RELEASE_NS = 5.0
VREF = 0.4


def frontend_deck(header, netlists, vdd, temps):
    """One transient at each temperature, from the operating point with en high."""
    runs = []
    for index, temp in enumerate(temps):
        runs.append(f"""set temp = {temp:g}
tran 5p {RELEASE_NS + 16}n
wrdata frontend_{index}.txt v(rst) v(ramp) v(trip)
destroy all""")
    includes = "\n".join(f".include {path}" for path in netlists)
    return f"""front end from the operating point, ramp released at {RELEASE_NS:g} ns
.include {header}
.include {ngspice.STDCELLS}
{includes}

vsupply vdd 0 {vdd}
ven_source en_source 0 {vdd}
xen_drive en en_source vdd 0 sg13g2_buf_1
vrst_source rst_source 0 pwl(0 {vdd} {RELEASE_NS}n {vdd} {RELEASE_NS + 0.1}n 0)
xrst_drive rst rst_source vdd 0 sg13g2_buf_1
vref_source vref_source 0 {VREF}
rref vref_source vref 10k

xbias en vbp vdd 0 bias
xramp rst vbp ramp vdd 0 ramp
xcomp ramp vref en vbp trip vdd 0 comparator
xnext next trip vdd 0 sg13g2_inv_1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{chr(10).join(runs)}
.endc
.end
"""


def read_point(path, vdd):
    """Release, ramp slope, start voltage and trip of one transient."""
    waves = measure.read_waveforms(path)
    time, ramp = waves["time"], waves["v(ramp)"]
    release = measure.crossings(time, waves["v(rst)"], vdd / 2, False)
    trip = measure.crossings(time, waves["v(trip)"], vdd / 2, True)
    if release.size != 1 or trip.size != 1:
        raise measure.WaveformError(f"{path}: {release.size} releases and {trip.size} trips")
    cross = measure.crossings(time, ramp, VREF, True)
    if cross.size < 1:
        raise measure.WaveformError(f"{path}: the ramp did not reach {VREF} V")
    start = float(np.interp(release[0], time, ramp))
    slope = (VREF - start) / (cross[0] - release[0])
    return {
        "pulse": float(trip[0] - release[0]),
        "slope": float(slope),
        "start": start,
        "delay": float(trip[0] - cross[0]),
    }


class FrontEnd:
    """W(T) = (vref - V0)/S(T) + t_d(T), with S/T and t_d cubic in T."""

    def __init__(self, temps, points):
        self.temps = np.asarray(temps, float)
        kelvin = self.temps + 273.15
        slope = np.array([p["slope"] for p in points])
        self.start = float(np.mean([p["start"] for p in points]))
        degree = min(3, len(points) - 1)
        self.slope_fit = np.polyfit(self.temps, slope / kelvin, degree)
        self.delay_fit = np.polyfit(self.temps, [p["delay"] for p in points], degree)
        self.points = points

    def slope(self, temp):
        return np.polyval(self.slope_fit, temp) * (np.asarray(temp) + 273.15)

    def delay(self, temp):
        return np.polyval(self.delay_fit, temp)

    def pulse(self, temp, offset=0.0):
        return (VREF + offset - self.start) / self.slope(temp) + self.delay(temp)

    def residual(self):
        """Largest difference of the equation from the simulated pulses (s)."""
        simulated = np.array([p["pulse"] for p in self.points])
        return float(np.max(np.abs(self.pulse(self.temps) - simulated)))


def simulate(header, netlists, folder, vdd, temps, name="frontend"):
    ngspice.run(frontend_deck(header, netlists, vdd, temps), folder, name)
    return FrontEnd(temps, [read_point(f"{folder}/frontend_{i}.txt", vdd) for i in range(len(temps))])
