/* a two-cell library for the reader's tests, written by hand */
library ("small_tt") {
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    capacitive_load_unit(1.0, "pf");
    nom_voltage : 1.8;
    nom_temperature : 25.0;
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8;
        temperature : 25.0;
    }
    lu_table_template ("del_1_3_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    cell ("NOT1") {
        leakage_power () {
            value : 12.5;
            when : "A";
        }
        leakage_power () {
            value : 0.5;
            when : "!A";
        }
        area : 3.7536;
        cell_leakage_power : 6.5;
        pin ("A") {
            direction : "input";
            capacitance : 0.003;
            rise_capacitance : 0.0032;
            fall_capacitance : 0.0028;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise ("del_1_3_3") {
                    index_1("0.01, 0.1, 1.0");
                    index_2("0.001, 0.01, 0.1");
                    values("0.020, 0.060, 0.460", \
                           "0.040, 0.080, 0.480", \
                           "0.200, 0.240, 0.640");
                }
                cell_fall ("del_1_3_3") {
                    index_1("0.01, 0.1, 1.0");
                    index_2("0.001, 0.01, 0.1");
                    values("0.015, 0.045, 0.345", \
                           "0.030, 0.060, 0.360", \
                           "0.150, 0.180, 0.480");
                }
            }
        }
    }
    cell ("SPACER") {
        area : 1.2512;
    }
}
