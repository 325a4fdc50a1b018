"""Susmon's behavioural model: susmon_amp (model/susmon_amp.va, Verilog-A compiled by OpenVAF), its fit
from block simulations of the transistors, and the `model` bench that compares the two.

Modules:
    fit      parameters from block simulations; the figures that compare model and transistors
    bench    the `model` bench of the sign-off configuration: block simulations at 0, 20 and 40 uA,
             the fit, and the closed loop on the model and on the transistors in both ranges
    logic    the `logic` bench: the range controller (d_cosim) around the fitted model, checked at
             every clock
"""


class ModelError(Exception):
    """A block simulation that failed or cannot give a parameter, or a comparison that cannot be made."""
