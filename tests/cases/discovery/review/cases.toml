# ------------------------------------------------------------------------------
# cases.toml    netlist pass review cases and the result each must give
# ------------------------------------------------------------------------------
# A recovered case names its labelled pin map, a refused case the phrases its
# error must hold. A hold entry gives an input level by port. Each label states
# what a correct pass gives, whatever the present pass does.

# ---- Recovered -----------------------------------------------------------------

[[case]]
name        = "pad_series_resistor"
netlist     = "pad_series_resistor.spice"
description = "output drains behind about 29 ohm of res_high_po inside the pad"
pinmap      = "pad_series_resistor.pinmap.json"

[[case]]
name        = "clamp_diodes_on_pad"
netlist     = "clamp_diodes_on_pad.spice"
description = "drv18 with the drv33 clamp diodes (area=100 perim=40) on its pad"
pinmap      = "clamp_diodes_on_pad.pinmap.json"

[[case]]
name        = "esd_thick_oxide_clamp"
netlist     = "esd_thick_oxide_clamp.spice"
description = "1.8 V output stage with g5v0d10v5 ESD clamps on the pad"
pinmap      = "esd_thick_oxide_clamp.pinmap.json"

[[case]]
name        = "esd_nfet_01v8_clamp"
netlist     = "esd_nfet_01v8_clamp.spice"
description = "grounded-gate nfet_01v8_esd on the pad"
pinmap      = "esd_nfet_01v8_clamp.pinmap.json"

[[case]]
name        = "pass_gate_input"
netlist     = "pass_gate_input.spice"
description = "data input reaching the pre-drivers through an always-on pass gate"
pinmap      = "pass_gate_input.pinmap.json"

[[case]]
name        = "stacked_output"
netlist     = "stacked_output.spice"
description = "3-state by enable transistors stacked under the data transistors"
pinmap      = "stacked_output.pinmap.json"

[[case]]
name        = "bus_named_nets"
netlist     = "bus_named_nets.spice"
description = "drv18 with its output gates named n1[0] and n2<1>"
pinmap      = "bus_named_nets.pinmap.json"

[[case]]
name        = "series_pullup"
netlist     = "series_pullup.spice"
description = "drv18 with its pull-up drawn as two series pfets, n6 between them"
pinmap      = "series_pullup.pinmap.json"

[[case]]
name        = "clocked_inverter"
netlist     = "clocked_inverter.spice"
description = "six-transistor 3-state inverter"
pinmap      = "clocked_inverter.pinmap.json"

[[case]]
name        = "pair_unequal_legs"
netlist     = "pair_unequal_legs.spice"
description = "pair whose following leg is twice the complement leg, complement first"
pinmap      = "pair_unequal_legs.pinmap.json"

[[case]]
name        = "and_output_held"
netlist     = "and_output.spice"
description = "pad following the AND of two inputs, the second given a level"
pinmap      = "and_output_held.pinmap.json"
hold        = {"6" = 1}

[[case]]
name        = "leak_below_limit"
netlist     = "leak_below_limit.spice"
description = "3-stated pad leaking about 0.9 uA through a pull-down resistor"
pinmap      = "leak_below_limit.pinmap.json"

[[case]]
name        = "syntax_mixed"
netlist     = "syntax_mixed.spice"
description = "upper case, named ports, tabs, $ and ; comments, params: after a comment"
pinmap      = "syntax_mixed.pinmap.json"

[[case]]
name        = "deck_net_names"
netlist     = "deck_net_names.spice"
description = "ports named rail, pad0_0, x0, vrail and 0 as nets of the pins deck"
pinmap      = "deck_net_names.pinmap.json"

[[case]]
name        = "fingers_split"
netlist     = "fingers_split.spice"
description = "output stage written as 212 single-finger instances"
pinmap      = "fingers_split.pinmap.json"

[[case]]
name        = "param_after_use"
netlist     = "param_after_use.spice"
description = "output widths from .param cards that follow the .ends"
pinmap      = "param_after_use.pinmap.json"

[[case]]
name        = "space_in_name"
netlist     = "space in name.spice"
description = "netlist in a file whose name holds spaces"
pinmap      = "space_in_name.pinmap.json"

# ---- Refused -------------------------------------------------------------------

[[case]]
name        = "clamp_separate_port"
netlist     = "clamp_separate_port.spice"
description = "clamp diodes on a port of their own"
refused     = ["port 6 (diode)", "neither an input nor a pad"]

[[case]]
name        = "clamp_port_esd_devices"
netlist     = "clamp_port_esd_devices.spice"
description = "gate-tied ESD transistors on a port of their own"
refused     = ["port 6", "neither an input nor a pad"]

[[case]]
name        = "pair_enable_one_leg"
netlist     = "pair_enable_one_leg.spice"
description = "pair whose enable 3-states one leg only"
refused     = ["no input level 3-states every pad"]

[[case]]
name        = "mid_rail_nfet_bodies"
netlist     = "mid_rail_nfet_bodies.spice"
description = "pre-driver nfet bodies on a third supply port"
refused     = ["2 ground candidates"]

[[case]]
name        = "substrate_port"
netlist     = "substrate_port.spice"
description = "every nfet body on port 6, the nfet sources on port 3"
refused     = ["port 3", "ground"]

[[case]]
name        = "substrate_port_ggnmos"
netlist     = "substrate_port_ggnmos.spice"
description = "substrate_port with a clamp gate on port 3"
refused     = ["port 3", "ground"]

[[case]]
name        = "port_zero_input"
netlist     = "port_zero_input.spice"
description = "data input on a port named 0, which SPICE ties to ground"
refused     = ["port 0", "ground"]

[[case]]
name        = "port_zero_strength"
netlist     = "port_zero_strength.spice"
description = "strength input on a port named 0"
refused     = ["port 0", "ground"]

[[case]]
name        = "port_zero_strength_held"
netlist     = "port_zero_strength.spice"
description = "strength input on a port named 0, given a level"
refused     = ["port 0", "ground"]
hold        = {"0" = 1}

[[case]]
name        = "and_output"
netlist     = "and_output.spice"
description = "pad following the AND of two inputs"
refused     = ["inputs 4, 6 each change a pad state"]

[[case]]
name        = "leak_above_limit"
netlist     = "leak_above_limit.spice"
description = "3-stated pad leaking about 1.1 uA through a pull-down resistor"
refused     = ["lies between the high-Z and the drive limits", "vector 1=0 4=0"]

[[case]]
name        = "bus_keeper_on_pad"
netlist     = "bus_keeper_on_pad.spice"
description = "bus keeper whose sense inverter gates sit on the pad"
refused     = ["no pad", "port 2"]

[[case]]
name        = "open_drain_output"
netlist     = "open_drain_output.spice"
description = "pad on a pull-down alone"
refused     = ["no pad", "port 2 (nfet diffusion)"]

[[case]]
name        = "device_off_bins"
netlist     = "device_off_bins.spice"
description = "nfet finger of 0.25 um, narrower than every model bin"
refused     = ["X6"]

[[case]]
name        = "hierarchical_netlist"
netlist     = "hierarchical_netlist.spice"
description = "enable inverter drawn as a second subcircuit"
refused     = ["more than one .subckt"]
