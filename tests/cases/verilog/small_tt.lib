/* hand-written case for tests/test_verilog.py; every table is 2 x 2 so that a lookup can be done by hand */
library ("merta_hd_case") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit(1.0, "pf");
    nom_process : 1.0;
    nom_temperature : 25.0;
    nom_voltage : 1.8;
    lu_table_template ("del_2_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.0, 0.4");
        index_2("0.0, 0.02");
    }

    cell ("INV_X1") {
        area : 3.7536;
        pin ("A") {
            direction : "input";
            capacitance : 0.0025;
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise ("del_2_2") { values("0.02, 0.06", "0.10, 0.14"); }
                cell_fall ("del_2_2") { values("0.01, 0.03", "0.05, 0.07"); }
            }
        }
    }

    cell ("BUF_X2") {
        area : 8.7584;
        pin ("A") {
            direction : "input";
            capacitance : 0.0021;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                cell_rise ("del_2_2") { values("0.04, 0.08", "0.12, 0.16"); }
                cell_fall ("del_2_2") { values("0.03, 0.05", "0.07, 0.09"); }
            }
        }
    }

    cell ("MAJ3_X1") {
        area : 10.01;
        pin ("A") { direction : "input"; capacitance : 0.002; }
        pin ("B") { direction : "input"; capacitance : 0.002; }
        pin ("C") { direction : "input"; capacitance : 0.002; }
        pin ("X") {
            direction : "output";
            function : "(A&B) | (A&C) | (B&C)";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                cell_rise ("del_2_2") { values("0.10, 0.14", "0.18, 0.22"); }
                cell_fall ("del_2_2") { values("0.20, 0.30", "0.40, 0.50"); }
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                when : "B&!C";
                cell_rise ("del_2_2") { values("0.90, 0.90", "0.90, 0.90"); }
                cell_fall ("del_2_2") { values("0.90, 0.90", "0.90, 0.90"); }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                cell_rise ("del_2_2") { values("0.11, 0.15", "0.19, 0.23"); }
                cell_fall ("del_2_2") { values("0.21, 0.31", "0.41, 0.51"); }
            }
            timing () {
                related_pin : "C";
                timing_sense : "positive_unate";
                cell_rise ("del_2_2") { values("0.05, 0.09", "0.13, 0.17"); }
                cell_fall ("del_2_2") { values("0.08, 0.12", "0.16, 0.20"); }
            }
        }
    }

    cell ("GEN2_X1") {
        area : 11.261;
        pin ("G1") { direction : "input"; capacitance : 0.003; }
        pin ("P1") { direction : "input"; capacitance : 0.002; }
        pin ("G0") { direction : "input"; capacitance : 0.002; }
        pin ("X") {
            direction : "output";
            function : "G1 | (P1&G0)";
            timing () {
                related_pin : "G1";
                timing_sense : "positive_unate";
                cell_rise ("del_2_2") { values("0.03, 0.07", "0.11, 0.15"); }
                cell_fall ("del_2_2") { values("0.15, 0.25", "0.35, 0.45"); }
            }
            timing () {
                related_pin : "P1";
                timing_sense : "positive_unate";
                cell_rise ("del_2_2") { values("0.12, 0.16", "0.20, 0.24"); }
                cell_fall ("del_2_2") { values("0.06, 0.10", "0.14, 0.18"); }
            }
            timing () {
                related_pin : "G0";
                timing_sense : "positive_unate";
                cell_rise ("del_2_2") { values("0.13, 0.17", "0.21, 0.25"); }
                cell_fall ("del_2_2") { values("0.07, 0.11", "0.15, 0.19"); }
            }
        }
    }

    cell ("GEN3_X1") {
        area : 25.024;
        pin ("G2") { direction : "input"; capacitance : 0.003; }
        pin ("P2") { direction : "input"; capacitance : 0.004; }
        pin ("G1") { direction : "input"; capacitance : 0.002; }
        pin ("P1") { direction : "input"; capacitance : 0.002; }
        pin ("G0") { direction : "input"; capacitance : 0.002; }
        pin ("X") {
            direction : "output";
            function : "G2 | (P2&(G1 | (P1&G0)))";
            timing () {
                related_pin : "G2";
                timing_sense : "positive_unate";
                cell_rise ("del_2_2") { values("0.02, 0.06", "0.10, 0.14"); }
                cell_fall ("del_2_2") { values("0.16, 0.26", "0.36, 0.46"); }
            }
            timing () {
                related_pin : "P2";
                timing_sense : "positive_unate";
                cell_rise ("del_2_2") { values("0.14, 0.18", "0.22, 0.26"); }
                cell_fall ("del_2_2") { values("0.05, 0.09", "0.13, 0.17"); }
            }
            timing () {
                related_pin : "G1";
                timing_sense : "positive_unate";
                cell_rise ("del_2_2") { values("0.04, 0.08", "0.12, 0.16"); }
                cell_fall ("del_2_2") { values("0.17, 0.27", "0.37, 0.47"); }
            }
            timing () {
                related_pin : "P1";
                timing_sense : "positive_unate";
                cell_rise ("del_2_2") { values("0.15, 0.19", "0.23, 0.27"); }
                cell_fall ("del_2_2") { values("0.06, 0.10", "0.14, 0.18"); }
            }
            timing () {
                related_pin : "G0";
                timing_sense : "positive_unate";
                cell_rise ("del_2_2") { values("0.16, 0.20", "0.24, 0.28"); }
                cell_fall ("del_2_2") { values("0.07, 0.11", "0.15, 0.19"); }
            }
        }
    }

    cell ("AND4_X1") {
        area : 12.512;
        pin ("A") { direction : "input"; capacitance : 0.002; }
        pin ("B") { direction : "input"; capacitance : 0.002; }
        pin ("C") { direction : "input"; capacitance : 0.002; }
        pin ("D") { direction : "input"; capacitance : 0.002; }
        pin ("X") {
            direction : "output";
            function : "A&B&C&D";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                cell_rise ("del_2_2") { values("0.08, 0.12", "0.16, 0.20"); }
                cell_fall ("del_2_2") { values("0.10, 0.14", "0.18, 0.22"); }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                cell_rise ("del_2_2") { values("0.09, 0.13", "0.17, 0.21"); }
                cell_fall ("del_2_2") { values("0.11, 0.15", "0.19, 0.23"); }
            }
            timing () {
                related_pin : "C";
                timing_sense : "positive_unate";
                cell_rise ("del_2_2") { values("0.10, 0.14", "0.18, 0.22"); }
                cell_fall ("del_2_2") { values("0.12, 0.16", "0.20, 0.24"); }
            }
            timing () {
                related_pin : "D";
                timing_sense : "positive_unate";
                cell_rise ("del_2_2") { values("0.11, 0.15", "0.19, 0.23"); }
                cell_fall ("del_2_2") { values("0.13, 0.17", "0.21, 0.25"); }
            }
        }
    }
}
