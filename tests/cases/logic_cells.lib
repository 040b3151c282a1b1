/* hand-written case for tests/test_logic_netlist.py in the form of the kit's Liberty */
library ("logic_cells") {
    cell ("sky130_fd_sc_hd__clkinv_1") {
        area : 3.7536000000;
        pin ("A") {
            direction : "input";
        }
    }
    cell ("sky130_fd_sc_hd__conb_1") {
        area : 3.7536000000;
    }
    cell ("sky130_fd_sc_hd__dfrtp_1") {
        leakage_power () {
            value : 0.0154627000;
        }
        area : 25.024000000;
        ff ("IQ","IQ_N") {
            clear : "!RESET_B";
            clocked_on : "CLK";
            next_state : "D";
        }
    }
}
