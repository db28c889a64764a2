# Port ref does not compile in SystemVerilog

ref is a reserved word in SystemVerilog, so a module port of that name
does not compile.

Fix. The top of the logic writes it as the escaped identifier \ref, and
the calibrator takes it on a port named clock. A flow must expect the
escaped name in the netlist.
