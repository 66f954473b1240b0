"""RHODA measurement code: the figures that the benches compute outside ngspice."""
