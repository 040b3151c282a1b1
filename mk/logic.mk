# ============================================================================
# logic.mk    pixel logic mapped onto the kit's standard cells
# ============================================================================

LOGIC_NETLIST := build/pixel_logic/pixel_logic.sp

.PHONY: logic-netlist

logic-netlist: $(LOGIC_NETLIST)

$(LOGIC_NETLIST): rtl/pixel_logic.sv catchpulse/logic_netlist.py | setup
	$(PYTHON) -m catchpulse.logic_netlist --rtl rtl/pixel_logic.sv --out $(dir $@)

build: logic-netlist
