"""Decks of the active blocks shared by the command benches."""

from komet import spice


def header(vdd):
    """Model and cell includes of the run, and the supply parameter."""
    return "\n".join(spice.header_lines() + [f".param vdd={vdd}"])


def _figure(deck, name, key, what):
    """Run a deck and return its one printed figure, or raise when it is missing."""
    values = spice.figures(spice.run(deck, name))
    if key not in values:
        raise spice.SimulationError(f"{what} was not printed")
    return values[key]


def rest_level(vdd, name):
    """Pins' common level at rest, from an operating point of the active blocks."""
    deck = f"""Resting pin level
{header(vdd)}
vdd vdd 0 {vdd}
vpd pd 0 0
vsq sq_pd 0 0
xbias vdd 0 pd ibias gm_bias
* READY high: the running state, with the core's start-up ceiling released
xcore vdd 0 xp xn ibias vpeak pd 0 0 vdd vdd vdd vdd vdd vdd vdd vdd xtal_core
xsquarer vdd 0 xp xn sq_pd clk_out squarer
xdetector vdd 0 xp xn pd ready vpeak amp_detector
.control
set num_threads=1
op
let level = (v(xp) + v(xn)) / 2
echo "pin_dc = $&level"
.endc
.end
"""
    return _figure(deck, name, "pin_dc", "resting pin level")


# The detector's hold and smoothing settle within about 1 us
DETECTOR_CYCLES = 60
DETECTOR_POINTS = 100
DETECTOR_MEAN_CYCLES = 10


def detector_levels(vdd, level, amplitude, frequency_hz, name):
    """Settled vpeak and hold-node levels of the detector with the pins driven at `amplitude` a pin.

    The regulator's filter settles over tens of us, far longer than a driven
    run. A driven run therefore holds the core's vpeak input at the vpeak
    level, where the regulator has settled for that amplitude, and the
    whole-circuit run presets both nodes. Each level is the mean over the
    last cycles, ripple included, as the next stage sees it.
    """
    period = 1.0 / frequency_hz
    start = (DETECTOR_CYCLES - DETECTOR_MEAN_CYCLES) * period
    stop = DETECTOR_CYCLES * period
    deck = f"""Detector level
{header(vdd)}
vdd vdd 0 {vdd}
vpd pd 0 0
vxp xp 0 sin({level} {amplitude} {frequency_hz} 0 0 90)
vxn xn 0 sin({level} {amplitude} {frequency_hz} 0 0 270)
xdetector vdd 0 xp xn pd ready vpeak amp_detector
xwirev vpeak 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.options method=trap
.control
set num_threads=1
save vpeak xdetector.peak
tran {period / DETECTOR_POINTS} {stop} 0 {period / DETECTOR_POINTS}
linearize
let held = -1
let hold = -1
meas tran held avg v(vpeak) from={start} to={stop}
meas tran hold avg v(xdetector.peak) from={start} to={stop}
echo "detector_vpeak = $&held"
echo "detector_peak = $&hold"
.endc
.end
"""
    values = spice.figures(spice.run(deck, name))
    for key in ("detector_vpeak", "detector_peak"):
        if key not in values or values[key] < 0:
            raise spice.SimulationError(f"detector level {key} was not printed")
    return values["detector_vpeak"], values["detector_peak"]


def detector_level(vdd, level, amplitude, frequency_hz, name):
    """vpeak that the detector settles at with the pins driven at `amplitude` a pin."""
    return detector_levels(vdd, level, amplitude, frequency_hz, name)[0]
