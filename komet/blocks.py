"""Decks of the active blocks shared by the command benches."""

from komet import spice


def header(vdd):
    """Model and cell includes of the run, and the supply parameter."""
    return "\n".join(spice.header_lines() + [f".param vdd={vdd}"])


def rest_level(vdd, name):
    """Pins' common level at rest, from an operating point of the active blocks."""
    deck = f"""Resting pin level
{header(vdd)}
vdd vdd 0 {vdd}
vpd pd 0 0
vsq sq_pd 0 0
xbias vdd 0 pd ibias gm_bias
xcore vdd 0 xp xn ibias vpeak pd 0 0 xtal_core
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
    values = spice.figures(spice.run(deck, name))
    if "pin_dc" not in values:
        raise spice.SimulationError("resting pin level was not printed")
    return values["pin_dc"]
