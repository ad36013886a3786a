* a netlist with comments only
* and no subcircuit
