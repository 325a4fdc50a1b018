"""Driving-point-impedance (DPI) analysis of Susmon's linearised networks.

The method is that of "Lecture 4: Driving Point Impedance (DPI) Method" (sections on the basic
steps, the two-stage opamp, the RNMC opamp and the new algorithm for Mason's rule): every node's
voltage is its driving current over its driving-point admittance, the signal flow graph (SFG)
joins the node voltages with gains Y_nm / Y_nn, and the transfer function follows from the
closed-network form of Mason's rule, 1/F = -T1/T2.

Modules:
    netlist   reads a flattened SPICE netlist (ngspice's `listing expand`, or a plain flat deck)
    opfile    writes the ngspice control code that prints the operating point, and reads it back
    network   turns netlist and operating point into node admittances and sources
    sfg       builds the SFG, enumerates loops (Johnson) and applies Mason's rule
    analysis  transfer functions, unity-gain frequency, loop gain, natural frequencies
    spice     runs ngspice and reads its .ac output
    bench     the `dpi` bench of the sign-off configuration
"""

from pathlib import Path

__version__ = "0.1.0"


class DpiError(Exception):
    """Any failure of the tool: a bad file, a missing value, a network it refuses to analyse."""


def read_text(path, what: str) -> str:
    """The text of the file `path`; `what` names it in the error ("the netlist", ...)."""
    try:
        return Path(path).read_text()
    except OSError as exc:
        raise DpiError(f"cannot read {what} {path}: {exc}") from exc
