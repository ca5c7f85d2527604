from motlay.blocks import integrator, opamp

BLOCKS = {
    "sky130": {"motlay_opamp": opamp.opamp, "motlay_integrator": integrator.integrator},
}
DUMMIES = {
    "sky130": {"motlay_opamp": opamp.dummy_lines, "motlay_integrator": integrator.dummy_lines},
}
