from motlay.blocks import opamp

BLOCKS = {
    "sky130": {"motlay_opamp": opamp.opamp},
}
DUMMIES = {
    "sky130": {"motlay_opamp": opamp.dummy_lines},
}
