// lanes.v with its module left out.
// The netlist was not written.
