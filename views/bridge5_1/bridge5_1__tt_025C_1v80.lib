/* bridge5_1 at tt_025C_1v80: written by tcl/char.tcl from ngspice runs on bridge5_1.rc.spice (bridge5_1); do not edit. */
library ("dulab_bridge5_1__tt_025C_1v80") {
    define(switching_power_split_model,library,string);
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    revision : 1.0000000000;
    /* Every cell and pin here states its own leakage and capacitance: the defaults below apply to none. */
    default_cell_leakage_power : 0.0000000000;
    default_fanout_load : 1.0000000000;
    default_inout_pin_cap : 0.0000000000;
    default_input_pin_cap : 0.0000000000;
    default_leakage_power_density : 0.0000000000;
    default_output_pin_cap : 0.0000000000;
    default_max_transition : 1.5000000000;
    /* Resizers may swap cells of one cell_footprint in place (the kit's mode). */
    in_place_swap_mode : "match_footprint";
    /* Output internal power excludes the load's C*V^2/2, which tools add as switching power. */
    switching_power_split_model : "true";
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : 25.0000000000;
        tree_type : "balanced_tree";
    }
    nom_process : 1.0000000000;
    nom_temperature : 25.0000000000;
    nom_voltage : 1.8000000000;
    voltage_map("VGND", 0.0000000000);
    voltage_map("VNB", 0.0000000000);
    voltage_map("VPB", 1.8000000000);
    voltage_map("VPWR", 1.8000000000);
    input_threshold_pct_rise : 50.0;
    output_threshold_pct_rise : 50.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_upper_threshold_pct_rise : 80.0;
    input_threshold_pct_fall : 50.0;
    output_threshold_pct_fall : 50.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_derate_from_library : 1.0000000000;
    lu_table_template ("del_1_7_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    power_lut_template ("power_inputs_1") {
        variable_1 : "input_transition_time";
        index_1("1, 2, 3, 4, 5, 6, 7");
    }
    power_lut_template ("power_outputs_1") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    cell ("bridge5_1") {
        leakage_power () {
            value : 3.651863e-05;
            when : "!A&!B&!C&!D&!E";
        }
        leakage_power () {
            value : 2.354676e-04;
            when : "!A&!B&!C&!D&E";
        }
        leakage_power () {
            value : 1.771996e-04;
            when : "!A&!B&!C&D&!E";
        }
        leakage_power () {
            value : 1.082749e-02;
            when : "!A&!B&!C&D&E";
        }
        leakage_power () {
            value : 3.651957e-05;
            when : "!A&!B&C&!D&!E";
        }
        leakage_power () {
            value : 4.085547e-04;
            when : "!A&!B&C&!D&E";
        }
        leakage_power () {
            value : 3.068218e-04;
            when : "!A&!B&C&D&!E";
        }
        leakage_power () {
            value : 1.081343e-02;
            when : "!A&!B&C&D&E";
        }
        leakage_power () {
            value : 2.348809e-04;
            when : "!A&B&!C&!D&!E";
        }
        leakage_power () {
            value : 4.085547e-04;
            when : "!A&B&!C&!D&E";
        }
        leakage_power () {
            value : 5.114622e-04;
            when : "!A&B&!C&D&!E";
        }
        leakage_power () {
            value : 1.081359e-02;
            when : "!A&B&!C&D&E";
        }
        leakage_power () {
            value : 4.085547e-04;
            when : "!A&B&C&!D&!E";
        }
        leakage_power () {
            value : 4.085547e-04;
            when : "!A&B&C&!D&E";
        }
        leakage_power () {
            value : 5.743064e-03;
            when : "!A&B&C&D&!E";
        }
        leakage_power () {
            value : 1.080638e-02;
            when : "!A&B&C&D&E";
        }
        leakage_power () {
            value : 1.773324e-04;
            when : "A&!B&!C&!D&!E";
        }
        leakage_power () {
            value : 5.123071e-04;
            when : "A&!B&!C&!D&E";
        }
        leakage_power () {
            value : 3.161602e-04;
            when : "A&!B&!C&D&!E";
        }
        leakage_power () {
            value : 1.081354e-02;
            when : "A&!B&!C&D&E";
        }
        leakage_power () {
            value : 3.068362e-04;
            when : "A&!B&C&!D&!E";
        }
        leakage_power () {
            value : 5.743154e-03;
            when : "A&!B&C&!D&E";
        }
        leakage_power () {
            value : 3.161602e-04;
            when : "A&!B&C&D&!E";
        }
        leakage_power () {
            value : 1.080641e-02;
            when : "A&!B&C&D&E";
        }
        leakage_power () {
            value : 2.672807e-04;
            when : "A&B&!C&!D&!E";
        }
        leakage_power () {
            value : 5.762556e-03;
            when : "A&B&!C&!D&E";
        }
        leakage_power () {
            value : 5.762502e-03;
            when : "A&B&!C&D&!E";
        }
        leakage_power () {
            value : 1.079964e-02;
            when : "A&B&!C&D&E";
        }
        leakage_power () {
            value : 6.650620e-04;
            when : "A&B&C&!D&!E";
        }
        leakage_power () {
            value : 5.732210e-03;
            when : "A&B&C&!D&E";
        }
        leakage_power () {
            value : 5.732205e-03;
            when : "A&B&C&D&!E";
        }
        leakage_power () {
            value : 1.079935e-02;
            when : "A&B&C&D&E";
        }
        area : 12.5120000000;
        cell_footprint : "dulab__bridge5";
        cell_leakage_power : 3.959055e-03;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            related_bias_pin : "VNB";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            related_bias_pin : "VPB";
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.0025800583;
            rise_capacitance : 0.0025827778;
            fall_capacitance : 0.0025773389;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0002182986, 0.0002414394, 0.0002560572, 0.0002759562, 0.0003092382, 0.0003620268, 0.0004338900");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0034809840, 0.0034963200, 0.0035006220, 0.0035010000, 0.0034987320, 0.0034947540, 0.0034905600");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0024137194;
            rise_capacitance : 0.0024261556;
            fall_capacitance : 0.0024012833;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0028620360, -0.0028419300, -0.0028360440, -0.0028337580, -0.0028327140, -0.0028324080, -0.0028320660");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0028019520, 0.0028185300, 0.0028247400, 0.0028272240, 0.0028285560, 0.0028290780, 0.0028293840");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("C") {
            direction : "input";
            capacitance : 0.0041040917;
            rise_capacitance : 0.0041189500;
            fall_capacitance : 0.0040892333;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0057811320, -0.0057772800, -0.0057756240, -0.0057750840, -0.0057749940, -0.0057750480, -0.0057756420");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0057670740, 0.0057720420, 0.0057728880, 0.0057728160, 0.0057723300, 0.0057724740, 0.0057724020");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.0038757333;
            rise_capacitance : 0.0038731278;
            fall_capacitance : 0.0038783389;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0032338980, -0.0032291640, -0.0032222160, -0.0032089860, -0.0031838220, -0.0031423680, -0.0030846240");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0062956980, 0.0062985780, 0.0062983800, 0.0062976780, 0.0062961840, 0.0062931240, 0.0062899560");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("E") {
            direction : "input";
            capacitance : 0.0039842528;
            rise_capacitance : 0.0039963500;
            fall_capacitance : 0.0039721556;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0056240280, -0.0056236680, -0.0056227320, -0.0056223180, -0.0056226600, -0.0056229300, -0.0056233440");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0056141820, 0.0056185200, 0.0056198700, 0.0056205720, 0.0056183940, 0.0056187360, 0.0056191500");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "!((A & B) | (A & C & E) | (D & E) | (B & C & D))";
            max_capacitance : 0.0340700379;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010942700, 0.0023948600, 0.0052412600, 0.0114707000, 0.0251042000, 0.0549416000");
                    values("0.0402474600, 0.0412609626, 0.0434597868, 0.0482185188, 0.0585064260, 0.0807586560, 0.1291096080", \
                        "0.0401857200, 0.0412049826, 0.0434200068, 0.0482105988, 0.0585465660, 0.0808549560, 0.1291798080", \
                        "0.0400671000, 0.0410883426, 0.0433100268, 0.0481227588, 0.0585066060, 0.0808932960, 0.1293274080", \
                        "0.0400005000, 0.0410113026, 0.0432164268, 0.0480152988, 0.0584148060, 0.0808751160, 0.1294462080", \
                        "0.0401020200, 0.0410962626, 0.0432698868, 0.0480158388, 0.0583584660, 0.0808277760, 0.1295146080", \
                        "0.0404056800, 0.0413866026, 0.0435319668, 0.0482217588, 0.0584693460, 0.0808401960, 0.1295704080", \
                        "0.0409455000, 0.0419125626, 0.0440303868, 0.0486692388, 0.0588257460, 0.0810554760, 0.1296640080");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010942700, 0.0023948600, 0.0052412600, 0.0114707000, 0.0251042000, 0.0549416000");
                    values("-0.0022797414, -0.0032432688, -0.0053561916, -0.0099690966, -0.0200987118, -0.0422462376, -0.0906011136", \
                        "-0.0023281128, -0.0032900598, -0.0053958150, -0.0100059642, -0.0200989458, -0.0421964028, -0.0905786460", \
                        "-0.0024158322, -0.0033754698, -0.0054780192, -0.0100811232, -0.0201635964, -0.0422433882, -0.0905788440", \
                        "-0.0025365636, -0.0034944048, -0.0055919196, -0.0101864178, -0.0202531392, -0.0423117108, -0.0906268824", \
                        "-0.0026851500, -0.0036416034, -0.0057356892, -0.0103224312, -0.0203733720, -0.0424055232, -0.0906908004", \
                        "-0.0027513720, -0.0037111194, -0.0058113432, -0.0104070132, -0.0204657840, -0.0424953000, -0.0907603380", \
                        "-0.0023126778, -0.0032858388, -0.0054134046, -0.0100609848, -0.0202042512, -0.0423379404, -0.0906884208");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010942700, 0.0023948600, 0.0052412600, 0.0114707000, 0.0251042000, 0.0549416000");
                    values("0.2350130000, 0.2507650000, 0.2848290000, 0.3582460000, 0.5166180000, 0.8598470000, 1.6076500000", \
                        "0.2396530000, 0.2555110000, 0.2898090000, 0.3636590000, 0.5226500000, 0.8665910000, 1.6148700000", \
                        "0.2506380000, 0.2665290000, 0.3009530000, 0.3751560000, 0.5348530000, 0.8797030000, 1.6289000000", \
                        "0.2762930000, 0.2920780000, 0.3263460000, 0.4004730000, 0.5605060000, 0.9063440000, 1.6568700000", \
                        "0.3319010000, 0.3475140000, 0.3814470000, 0.4550200000, 0.6144570000, 0.9603740000, 1.7119500000", \
                        "0.4446410000, 0.4616250000, 0.4977910000, 0.5731750000, 0.7317570000, 1.0765100000, 1.8276900000", \
                        "0.6450600000, 0.6663030000, 0.7108250000, 0.8016410000, 0.9823080000, 1.3391600000, 2.0891800000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010942700, 0.0023948600, 0.0052412600, 0.0114707000, 0.0251042000, 0.0549416000");
                    values("0.0863569000, 0.0904942000, 0.0993283000, 0.1179230000, 0.1567470000, 0.2381570000, 0.4116300000", \
                        "0.0907972000, 0.0949441000, 0.1037910000, 0.1224170000, 0.1612900000, 0.2427940000, 0.4161640000", \
                        "0.1012660000, 0.1054260000, 0.1142810000, 0.1329340000, 0.1718580000, 0.2534630000, 0.4270820000", \
                        "0.1257230000, 0.1298550000, 0.1386910000, 0.1573390000, 0.1962980000, 0.2779780000, 0.4517530000", \
                        "0.1811870000, 0.1859130000, 0.1956990000, 0.2153560000, 0.2534250000, 0.3346440000, 0.5084020000", \
                        "0.2570070000, 0.2639690000, 0.2784680000, 0.3076660000, 0.3633750000, 0.4633280000, 0.6398400000", \
                        "0.3373720000, 0.3478440000, 0.3698900000, 0.4141530000, 0.4990980000, 0.6512880000, 0.9069610000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010942700, 0.0023948600, 0.0052412600, 0.0114707000, 0.0251042000, 0.0549416000");
                    values("0.3094120000, 0.3303590000, 0.3760990000, 0.4755900000, 0.6908630000, 1.1566100000, 2.1697400000", \
                        "0.3096810000, 0.3306210000, 0.3763380000, 0.4757910000, 0.6910140000, 1.1567000000, 2.1697800000", \
                        "0.3102620000, 0.3311810000, 0.3768560000, 0.4762270000, 0.6913400000, 1.1569100000, 2.1698900000", \
                        "0.3114580000, 0.3323300000, 0.3779220000, 0.4771420000, 0.6920310000, 1.1573400000, 2.1701300000", \
                        "0.3149500000, 0.3352680000, 0.3802390000, 0.4788820000, 0.6933500000, 1.1582400000, 2.1706400000", \
                        "0.3436880000, 0.3623560000, 0.4037420000, 0.4958450000, 0.7011290000, 1.1598800000, 2.1716000000", \
                        "0.4410790000, 0.4584450000, 0.4966640000, 0.5809900000, 0.7660670000, 1.1934300000, 2.1758800000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010942700, 0.0023948600, 0.0052412600, 0.0114707000, 0.0251042000, 0.0549416000");
                    values("0.0807417000, 0.0856497000, 0.0962172000, 0.1188740000, 0.1675470000, 0.2730280000, 0.5034440000", \
                        "0.0807166000, 0.0856265000, 0.0961943000, 0.1188690000, 0.1675470000, 0.2730260000, 0.5034580000", \
                        "0.0803781000, 0.0853268000, 0.0959767000, 0.1187360000, 0.1674930000, 0.2730170000, 0.5034400000", \
                        "0.0793857000, 0.0841886000, 0.0945904000, 0.1172040000, 0.1667960000, 0.2729460000, 0.5034530000", \
                        "0.1015840000, 0.1060840000, 0.1153360000, 0.1340720000, 0.1764020000, 0.2745100000, 0.5033720000", \
                        "0.1544310000, 0.1606780000, 0.1734600000, 0.1984330000, 0.2449380000, 0.3300760000, 0.5247340000", \
                        "0.2490170000, 0.2584310000, 0.2776420000, 0.3146870000, 0.3817310000, 0.4969470000, 0.6923620000");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010942700, 0.0023948600, 0.0052412600, 0.0114707000, 0.0251042000, 0.0549416000");
                    values("0.0405698400, 0.0415678626, 0.0437423868, 0.0484710588, 0.0587335860, 0.0809827560, 0.1293346080", \
                        "0.0404994600, 0.0415021626, 0.0436865868, 0.0484328988, 0.0587179260, 0.0809863560, 0.1292806080", \
                        "0.0404492400, 0.0414544626, 0.0436453668, 0.0484055388, 0.0587181060, 0.0810356760, 0.1294120080", \
                        "0.0404865000, 0.0414852426, 0.0436664268, 0.0484177788, 0.0587404260, 0.0811015560, 0.1295758080", \
                        "0.0406758600, 0.0416645226, 0.0438257268, 0.0485439588, 0.0588306060, 0.0812003760, 0.1297612080", \
                        "0.0410331600, 0.0420113826, 0.0441508068, 0.0488285388, 0.0590487660, 0.0813629160, 0.1299826080", \
                        "0.0415855800, 0.0425521026, 0.0446679468, 0.0493060788, 0.0594607860, 0.0816663960, 0.1302220080");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010942700, 0.0023948600, 0.0052412600, 0.0114707000, 0.0251042000, 0.0549416000");
                    values("-0.0022745394, -0.0032374350, -0.0053481114, -0.0099628956, -0.0200872476, -0.0422165772, -0.0905660874", \
                        "-0.0023486886, -0.0033109380, -0.0054171414, -0.0100282446, -0.0201219120, -0.0422187786, -0.0905944014", \
                        "-0.0024530832, -0.0034129350, -0.0055148022, -0.0101189340, -0.0202038534, -0.0422871768, -0.0906268032", \
                        "-0.0025816320, -0.0035374932, -0.0056316618, -0.0102227004, -0.0202898682, -0.0423548208, -0.0906795216", \
                        "-0.0027433980, -0.0036964494, -0.0057831912, -0.0103596732, -0.0204022260, -0.0424360836, -0.0907326234", \
                        "-0.0028937160, -0.0038480634, -0.0059363352, -0.0105128892, -0.0205438860, -0.0425494080, -0.0908081820", \
                        "-0.0028555920, -0.0038163474, -0.0059199192, -0.0105211332, -0.0205864380, -0.0426178980, -0.0908739720");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010942700, 0.0023948600, 0.0052412600, 0.0114707000, 0.0251042000, 0.0549416000");
                    values("0.2397350000, 0.2554350000, 0.2894630000, 0.3630170000, 0.5219860000, 0.8668730000, 1.6181400000", \
                        "0.2442330000, 0.2600160000, 0.2941950000, 0.3679700000, 0.5271980000, 0.8722700000, 1.6235400000", \
                        "0.2561450000, 0.2719770000, 0.3062770000, 0.3802950000, 0.5399280000, 0.8854640000, 1.6372400000", \
                        "0.2831650000, 0.2989510000, 0.3331970000, 0.4072180000, 0.5670970000, 0.9131970000, 1.6657500000", \
                        "0.3398730000, 0.3555720000, 0.3896500000, 0.4634090000, 0.6230150000, 0.9692250000, 1.7223500000", \
                        "0.4541110000, 0.4710580000, 0.5071690000, 0.5825170000, 0.7416720000, 1.0873300000, 1.8402600000", \
                        "0.6576670000, 0.6787060000, 0.7228850000, 0.8132140000, 0.9935200000, 1.3507000000, 2.1032400000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010942700, 0.0023948600, 0.0052412600, 0.0114707000, 0.0251042000, 0.0549416000");
                    values("0.1086850000, 0.1144070000, 0.1266530000, 0.1526740000, 0.2078820000, 0.3260000000, 0.5815850000", \
                        "0.1133290000, 0.1190470000, 0.1313070000, 0.1573330000, 0.2125400000, 0.3306360000, 0.5859800000", \
                        "0.1228830000, 0.1286170000, 0.1408970000, 0.1669750000, 0.2222550000, 0.3404940000, 0.5960980000", \
                        "0.1413020000, 0.1470520000, 0.1593690000, 0.1855120000, 0.2408880000, 0.3592280000, 0.6150570000", \
                        "0.1754090000, 0.1815580000, 0.1945960000, 0.2217460000, 0.2775990000, 0.3961350000, 0.6521080000", \
                        "0.2268360000, 0.2343890000, 0.2501870000, 0.2823820000, 0.3464840000, 0.4734350000, 0.7313420000", \
                        "0.2796160000, 0.2910630000, 0.3147630000, 0.3616140000, 0.4491410000, 0.6067410000, 0.8986990000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010942700, 0.0023948600, 0.0052412600, 0.0114707000, 0.0251042000, 0.0549416000");
                    values("0.3181310000, 0.3390280000, 0.3847020000, 0.4842340000, 0.6999940000, 1.1675400000, 2.1851000000", \
                        "0.3183840000, 0.3392710000, 0.3849300000, 0.4844260000, 0.7001400000, 1.1676300000, 2.1851500000", \
                        "0.3189600000, 0.3398250000, 0.3854440000, 0.4848540000, 0.7004580000, 1.1678400000, 2.1852600000", \
                        "0.3201250000, 0.3409530000, 0.3864930000, 0.4857490000, 0.7011670000, 1.1682800000, 2.1854900000", \
                        "0.3232730000, 0.3436590000, 0.3886890000, 0.4875000000, 0.7025180000, 1.1691700000, 2.1860100000", \
                        "0.3504670000, 0.3692470000, 0.4108560000, 0.5034370000, 0.7097830000, 1.1708100000, 2.1870000000", \
                        "0.4447660000, 0.4622700000, 0.5007800000, 0.5856730000, 0.7727460000, 1.2031400000, 2.1910600000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010942700, 0.0023948600, 0.0052412600, 0.0114707000, 0.0251042000, 0.0549416000");
                    values("0.0854978000, 0.0924385000, 0.1075770000, 0.1406040000, 0.2128060000, 0.3710180000, 0.7175430000", \
                        "0.0855029000, 0.0924401000, 0.1075820000, 0.1406080000, 0.2128090000, 0.3710190000, 0.7175450000", \
                        "0.0854758000, 0.0924201000, 0.1075660000, 0.1405990000, 0.2128090000, 0.3710230000, 0.7175380000", \
                        "0.0855111000, 0.0923923000, 0.1074880000, 0.1405520000, 0.2128130000, 0.3710240000, 0.7175440000", \
                        "0.0936356000, 0.1002770000, 0.1145640000, 0.1459440000, 0.2157690000, 0.3714800000, 0.7175660000", \
                        "0.1223010000, 0.1291940000, 0.1439850000, 0.1756610000, 0.2432300000, 0.3894300000, 0.7228760000", \
                        "0.1965810000, 0.2048720000, 0.2221360000, 0.2573800000, 0.3278520000, 0.4724950000, 0.7833820000");
                }
            }
            internal_power () {
                related_pin : "C";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010942700, 0.0023948600, 0.0052412600, 0.0114707000, 0.0251042000, 0.0549416000");
                    values("0.0339807600, 0.0349679826, 0.0371194668, 0.0418078188, 0.0520041060, 0.0741778560, 0.1224496080", \
                        "0.0339490800, 0.0349411626, 0.0371034468, 0.0418063788, 0.0520156260, 0.0741927960, 0.1224424080", \
                        "0.0339139800, 0.0349150626, 0.0370942668, 0.0418234788, 0.0520647660, 0.0742637160, 0.1225180080", \
                        "0.0339118200, 0.0349134426, 0.0370964268, 0.0418438188, 0.0521315460, 0.0744032160, 0.1227340080", \
                        "0.0340070400, 0.0349966026, 0.0371590668, 0.0418796388, 0.0521612460, 0.0744939360, 0.1229554080", \
                        "0.0342892800, 0.0352646226, 0.0373977468, 0.0420632388, 0.0522674460, 0.0745553160, 0.1231246080", \
                        "0.0350067600, 0.0359585226, 0.0380466468, 0.0426327588, 0.0527133060, 0.0748352160, 0.1233064080");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010942700, 0.0023948600, 0.0052412600, 0.0114707000, 0.0251042000, 0.0549416000");
                    values("-0.0022613580, -0.0032232636, -0.0053280558, -0.0099383508, -0.0200266902, -0.0421151364, -0.0904316292", \
                        "-0.0022871394, -0.0032455800, -0.0053455302, -0.0099480060, -0.0200322612, -0.0421186338, -0.0904714578", \
                        "-0.0023919408, -0.0033422742, -0.0054270486, -0.0100059444, -0.0200622024, -0.0421219530, -0.0904516830", \
                        "-0.0026856540, -0.0036225414, -0.0056810952, -0.0102140370, -0.0202066236, -0.0422009622, -0.0904758930", \
                        "-0.0032412060, -0.0041645754, -0.0061941312, -0.0106691112, -0.0205642800, -0.0424379304, -0.0906059952", \
                        "-0.0039138300, -0.0048377574, -0.0068645952, -0.0113206932, -0.0211505220, -0.0428906340, -0.0908946900", \
                        "-0.0042154920, -0.0051611454, -0.0072294732, -0.0117542232, -0.0216621720, -0.0434196900, -0.0913243500");
                }
            }
            timing () {
                related_pin : "C";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010942700, 0.0023948600, 0.0052412600, 0.0114707000, 0.0251042000, 0.0549416000");
                    values("0.2124410000, 0.2278460000, 0.2612970000, 0.3338120000, 0.4912490000, 0.8342730000, 1.5833000000", \
                        "0.2172580000, 0.2327740000, 0.2664100000, 0.3391800000, 0.4968650000, 0.8400530000, 1.5890400000", \
                        "0.2289080000, 0.2445530000, 0.2784490000, 0.3516630000, 0.5098960000, 0.8535150000, 1.6027900000", \
                        "0.2551190000, 0.2707810000, 0.3047680000, 0.3782780000, 0.5371590000, 0.8816310000, 1.6316800000", \
                        "0.3155300000, 0.3311090000, 0.3649420000, 0.4382310000, 0.5970460000, 0.9419440000, 1.6928100000", \
                        "0.4453100000, 0.4631070000, 0.5005550000, 0.5769040000, 0.7356290000, 1.0801800000, 1.8312200000", \
                        "0.6758730000, 0.7003140000, 0.7507500000, 0.8506740000, 1.0409300000, 1.3999000000, 2.1512400000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010942700, 0.0023948600, 0.0052412600, 0.0114707000, 0.0251042000, 0.0549416000");
                    values("0.1054980000, 0.1112020000, 0.1234210000, 0.1494010000, 0.2045610000, 0.3226120000, 0.5782780000", \
                        "0.1110610000, 0.1167920000, 0.1290590000, 0.1551210000, 0.2103770000, 0.3285200000, 0.5838140000", \
                        "0.1215080000, 0.1272920000, 0.1396720000, 0.1659000000, 0.2213830000, 0.3397910000, 0.5955000000", \
                        "0.1418230000, 0.1476790000, 0.1602070000, 0.1867100000, 0.2425840000, 0.3614040000, 0.6175290000", \
                        "0.1836120000, 0.1901230000, 0.2038150000, 0.2319100000, 0.2885440000, 0.4081970000, 0.6650430000", \
                        "0.2462780000, 0.2553670000, 0.2741030000, 0.3112480000, 0.3815210000, 0.5128370000, 0.7723540000", \
                        "0.3080500000, 0.3219760000, 0.3508180000, 0.4078010000, 0.5133300000, 0.6960790000, 1.0059400000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010942700, 0.0023948600, 0.0052412600, 0.0114707000, 0.0251042000, 0.0549416000");
                    values("0.2958880000, 0.3170320000, 0.3631910000, 0.4636260000, 0.6807650000, 1.1500900000, 2.1694800000", \
                        "0.2962400000, 0.3173710000, 0.3635080000, 0.4638920000, 0.6809460000, 1.1501700000, 2.1694900000", \
                        "0.2969410000, 0.3180690000, 0.3642040000, 0.4645080000, 0.6814340000, 1.1504800000, 2.1696300000", \
                        "0.2979480000, 0.3190780000, 0.3651650000, 0.4653790000, 0.6821990000, 1.1510700000, 2.1700300000", \
                        "0.3032280000, 0.3233110000, 0.3675580000, 0.4664820000, 0.6829120000, 1.1515600000, 2.1703700000", \
                        "0.3451350000, 0.3625730000, 0.4016460000, 0.4902150000, 0.6922160000, 1.1521600000, 2.1705000000", \
                        "0.4576800000, 0.4769960000, 0.5186440000, 0.6063800000, 0.7822910000, 1.1933600000, 2.1724500000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010942700, 0.0023948600, 0.0052412600, 0.0114707000, 0.0251042000, 0.0549416000");
                    values("0.0849162000, 0.0918982000, 0.1071230000, 0.1403160000, 0.2127820000, 0.3712940000, 0.7180640000", \
                        "0.0848695000, 0.0918493000, 0.1070590000, 0.1402270000, 0.2126430000, 0.3710480000, 0.7176770000", \
                        "0.0848164000, 0.0917963000, 0.1070150000, 0.1401910000, 0.2125950000, 0.3709830000, 0.7175470000", \
                        "0.0845641000, 0.0914451000, 0.1066810000, 0.1400180000, 0.2125660000, 0.3709800000, 0.7175400000", \
                        "0.0967721000, 0.1031840000, 0.1166920000, 0.1471020000, 0.2158490000, 0.3710490000, 0.7175400000", \
                        "0.1382930000, 0.1455270000, 0.1607270000, 0.1921120000, 0.2564630000, 0.3946740000, 0.7223260000", \
                        "0.2247100000, 0.2346730000, 0.2551900000, 0.2956500000, 0.3721970000, 0.5161490000, 0.8062370000");
                }
            }
            internal_power () {
                related_pin : "D";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010942700, 0.0023948600, 0.0052412600, 0.0114707000, 0.0251042000, 0.0549416000");
                    values("0.0235389600, 0.0245679426, 0.0267748668, 0.0315022788, 0.0416821860, 0.0637526160, 0.1118494080", \
                        "0.0232700400, 0.0243202626, 0.0265759668, 0.0313859988, 0.0416676060, 0.0638298360, 0.1119736080", \
                        "0.0229505400, 0.0240027426, 0.0262764468, 0.0311496588, 0.0415504260, 0.0638485560, 0.1121068080", \
                        "0.0228745800, 0.0238936626, 0.0261184068, 0.0309527388, 0.0413866260, 0.0638157960, 0.1122400080", \
                        "0.0233107200, 0.0242833626, 0.0264179268, 0.0311102388, 0.0413902260, 0.0637900560, 0.1123534080", \
                        "0.0242868600, 0.0252247626, 0.0272864268, 0.0318356388, 0.0418821660, 0.0640141560, 0.1125136080", \
                        "0.0259399800, 0.0268501626, 0.0288569268, 0.0332954388, 0.0431302860, 0.0649292760, 0.1130572080");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010942700, 0.0023948600, 0.0052412600, 0.0114707000, 0.0251042000, 0.0549416000");
                    values("-0.0022388130, -0.0031835844, -0.0052599474, -0.0098345826, -0.0198881172, -0.0419487282, -0.0902558592", \
                        "-0.0023127822, -0.0032519502, -0.0053169876, -0.0098672706, -0.0198934236, -0.0419324490, -0.0902559204", \
                        "-0.0024783840, -0.0034112286, -0.0054619128, -0.0099819990, -0.0199591668, -0.0419416290, -0.0902148246", \
                        "-0.0028216620, -0.0037469754, -0.0057806892, -0.0102639636, -0.0201741048, -0.0420689772, -0.0902593350", \
                        "-0.0033560280, -0.0042782814, -0.0063026892, -0.0107586612, -0.0206011980, -0.0423795834, -0.0904406472", \
                        "-0.0038434140, -0.0047780694, -0.0068244012, -0.0113088852, -0.0211600800, -0.0428751540, -0.0907941564", \
                        "-0.0036566820, -0.0046243854, -0.0067365792, -0.0113397012, -0.0213656220, -0.0432473760, -0.0912038940");
                }
            }
            timing () {
                related_pin : "D";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010942700, 0.0023948600, 0.0052412600, 0.0114707000, 0.0251042000, 0.0549416000");
                    values("0.0974603000, 0.1111860000, 0.1418330000, 0.2105080000, 0.3638070000, 0.7028010000, 1.4481200000", \
                        "0.0993918000, 0.1132290000, 0.1442900000, 0.2139210000, 0.3685930000, 0.7089080000, 1.4549800000", \
                        "0.1081270000, 0.1216840000, 0.1525620000, 0.2226660000, 0.3788120000, 0.7210110000, 1.4687800000", \
                        "0.1376420000, 0.1501620000, 0.1794870000, 0.2481300000, 0.4040820000, 0.7476910000, 1.4974500000", \
                        "0.2180980000, 0.2296370000, 0.2539330000, 0.3168480000, 0.4683660000, 0.8101220000, 1.5604800000", \
                        "0.3648500000, 0.3817610000, 0.4168350000, 0.4867120000, 0.6266850000, 0.9599980000, 1.7064400000", \
                        "0.6062650000, 0.6312250000, 0.6830820000, 0.7858970000, 0.9777390000, 1.3179700000, 2.0509300000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010942700, 0.0023948600, 0.0052412600, 0.0114707000, 0.0251042000, 0.0549416000");
                    values("0.0853882000, 0.0912128000, 0.1036340000, 0.1298890000, 0.1853030000, 0.3034690000, 0.5590280000", \
                        "0.0904087000, 0.0962565000, 0.1087570000, 0.1351830000, 0.1908900000, 0.3093970000, 0.5648550000", \
                        "0.1008600000, 0.1067130000, 0.1192460000, 0.1457910000, 0.2017670000, 0.3206860000, 0.5767290000", \
                        "0.1238890000, 0.1296810000, 0.1421540000, 0.1687170000, 0.2249130000, 0.3442420000, 0.6007900000", \
                        "0.1734630000, 0.1803400000, 0.1945050000, 0.2225180000, 0.2776930000, 0.3971700000, 0.6542000000", \
                        "0.2347070000, 0.2449800000, 0.2662130000, 0.3080590000, 0.3856580000, 0.5208240000, 0.7771870000", \
                        "0.2886050000, 0.3041580000, 0.3361810000, 0.3995940000, 0.5173800000, 0.7211160000, 1.0540100000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010942700, 0.0023948600, 0.0052412600, 0.0114707000, 0.0251042000, 0.0549416000");
                    values("0.2302440000, 0.2559740000, 0.3107240000, 0.4250600000, 0.6587320000, 1.1396000000, 2.1645700000", \
                        "0.2268440000, 0.2529970000, 0.3085460000, 0.4240240000, 0.6585680000, 1.1396400000, 2.1646000000", \
                        "0.2211090000, 0.2476450000, 0.3040320000, 0.4211850000, 0.6576940000, 1.1395000000, 2.1645800000", \
                        "0.2188580000, 0.2434660000, 0.2970490000, 0.4136510000, 0.6546080000, 1.1387700000, 2.1643900000", \
                        "0.2371060000, 0.2589080000, 0.3065860000, 0.4112140000, 0.6424310000, 1.1357700000, 2.1635800000", \
                        "0.2964120000, 0.3211310000, 0.3610370000, 0.4515540000, 0.6545100000, 1.1216600000, 2.1606600000", \
                        "0.3855510000, 0.4107610000, 0.4648480000, 0.5791550000, 0.7797150000, 1.1792700000, 2.1492100000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010942700, 0.0023948600, 0.0052412600, 0.0114707000, 0.0251042000, 0.0549416000");
                    values("0.0837391000, 0.0907922000, 0.1061650000, 0.1396190000, 0.2124180000, 0.3711490000, 0.7179340000", \
                        "0.0837139000, 0.0907598000, 0.1061210000, 0.1395620000, 0.2123130000, 0.3709390000, 0.7175940000", \
                        "0.0834728000, 0.0905657000, 0.1059760000, 0.1394760000, 0.2122720000, 0.3709120000, 0.7175390000", \
                        "0.0823902000, 0.0892669000, 0.1044120000, 0.1380490000, 0.2119690000, 0.3708760000, 0.7175320000", \
                        "0.1037790000, 0.1104020000, 0.1235500000, 0.1516960000, 0.2168540000, 0.3700500000, 0.7175310000", \
                        "0.1545660000, 0.1631370000, 0.1807520000, 0.2153490000, 0.2810610000, 0.4099780000, 0.7236560000", \
                        "0.2490320000, 0.2618320000, 0.2876300000, 0.3368040000, 0.4251570000, 0.5790520000, 0.8565780000");
                }
            }
            internal_power () {
                related_pin : "E";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010942700, 0.0023948600, 0.0052412600, 0.0114707000, 0.0251042000, 0.0549416000");
                    values("0.0301687200, 0.0311564826, 0.0333101268, 0.0379966788, 0.0482025060, 0.0704439360, 0.1189828080", \
                        "0.0300430800, 0.0310384026, 0.0332071668, 0.0379210788, 0.0481535460, 0.0704061360, 0.1189144080", \
                        "0.0299266200, 0.0309268026, 0.0331061868, 0.0378465588, 0.0481251060, 0.0704241360, 0.1189576080", \
                        "0.0299350800, 0.0309250026, 0.0330874668, 0.0378067788, 0.0480844260, 0.0704172960, 0.1190026080", \
                        "0.0301527000, 0.0311226426, 0.0332478468, 0.0379050588, 0.0481033260, 0.0703857960, 0.1189846080", \
                        "0.0306666000, 0.0316208826, 0.0337142268, 0.0383069988, 0.0483891660, 0.0705179160, 0.1190062080", \
                        "0.0318587400, 0.0327921426, 0.0348431868, 0.0393529788, 0.0492889860, 0.0711930960, 0.1193950080");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010942700, 0.0023948600, 0.0052412600, 0.0114707000, 0.0251042000, 0.0549416000");
                    values("-0.0021818232, -0.0031301406, -0.0052125300, -0.0097940808, -0.0198544608, -0.0419196654, -0.0902261934", \
                        "-0.0022332276, -0.0031756464, -0.0052466634, -0.0098059392, -0.0198405162, -0.0418864572, -0.0902138382", \
                        "-0.0023804982, -0.0033154020, -0.0053703774, -0.0098986770, -0.0198875754, -0.0418808412, -0.0901605258", \
                        "-0.0027227520, -0.0036473454, -0.0056806992, -0.0101660868, -0.0200844900, -0.0419928390, -0.0901957086", \
                        "-0.0033169140, -0.0042333174, -0.0062476092, -0.0106891632, -0.0205196400, -0.0422976762, -0.0903684636", \
                        "-0.0040096800, -0.0049318434, -0.0069543792, -0.0113978232, -0.0211935600, -0.0428561100, -0.0907467930", \
                        "-0.0043536780, -0.0052982514, -0.0073642392, -0.0118840212, -0.0217808640, -0.0435033720, -0.0913177800");
                }
            }
            timing () {
                related_pin : "E";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010942700, 0.0023948600, 0.0052412600, 0.0114707000, 0.0251042000, 0.0549416000");
                    values("0.1637890000, 0.1745200000, 0.1977290000, 0.2476390000, 0.3547460000, 0.5862410000, 1.0897000000", \
                        "0.1678990000, 0.1787180000, 0.2020940000, 0.2523010000, 0.3597030000, 0.5913620000, 1.0946900000", \
                        "0.1793920000, 0.1902610000, 0.2137520000, 0.2642350000, 0.3721690000, 0.6044030000, 1.1082200000", \
                        "0.2087270000, 0.2194910000, 0.2428140000, 0.2931100000, 0.4011080000, 0.6337320000, 1.1381900000", \
                        "0.2787070000, 0.2892100000, 0.3120690000, 0.3616360000, 0.4688840000, 0.7009880000, 1.2056200000", \
                        "0.4320880000, 0.4446200000, 0.4707420000, 0.5230810000, 0.6281290000, 0.8583790000, 1.3616300000", \
                        "0.6845030000, 0.7031600000, 0.7422090000, 0.8203820000, 0.9676060000, 1.2269000000, 1.7259100000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010942700, 0.0023948600, 0.0052412600, 0.0114707000, 0.0251042000, 0.0549416000");
                    values("0.1149220000, 0.1205870000, 0.1326550000, 0.1580870000, 0.2116450000, 0.3257240000, 0.5722500000", \
                        "0.1205580000, 0.1262520000, 0.1383900000, 0.1639590000, 0.2177010000, 0.3319020000, 0.5780320000", \
                        "0.1306720000, 0.1363880000, 0.1485880000, 0.1743070000, 0.2283250000, 0.3429410000, 0.5896440000", \
                        "0.1486210000, 0.1543780000, 0.1666610000, 0.1925570000, 0.2468950000, 0.3619280000, 0.6091500000", \
                        "0.1820860000, 0.1882440000, 0.2012610000, 0.2282370000, 0.2830830000, 0.3987280000, 0.6465710000", \
                        "0.2333570000, 0.2409090000, 0.2567140000, 0.2887810000, 0.3523170000, 0.4769730000, 0.7274080000", \
                        "0.2884790000, 0.2997930000, 0.3232390000, 0.3696670000, 0.4565040000, 0.6124310000, 0.8985400000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010942700, 0.0023948600, 0.0052412600, 0.0114707000, 0.0251042000, 0.0549416000");
                    values("0.2099600000, 0.2239560000, 0.2545210000, 0.3212240000, 0.4668570000, 0.7850110000, 1.4801000000", \
                        "0.2098980000, 0.2239040000, 0.2544850000, 0.3212030000, 0.4668430000, 0.7849950000, 1.4800800000", \
                        "0.2095050000, 0.2235900000, 0.2542640000, 0.3210770000, 0.4667780000, 0.7849670000, 1.4800700000", \
                        "0.2073940000, 0.2218910000, 0.2531370000, 0.3204970000, 0.4665100000, 0.7848430000, 1.4800100000", \
                        "0.2109430000, 0.2240320000, 0.2530390000, 0.3180360000, 0.4651890000, 0.7844190000, 1.4798400000", \
                        "0.2684250000, 0.2789150000, 0.3025390000, 0.3564750000, 0.4827330000, 0.7836130000, 1.4792800000", \
                        "0.3751290000, 0.3932440000, 0.4302110000, 0.5009030000, 0.6282030000, 0.8745670000, 1.4945800000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010942700, 0.0023948600, 0.0052412600, 0.0114707000, 0.0251042000, 0.0549416000");
                    values("0.0831131000, 0.0897743000, 0.1043230000, 0.1360730000, 0.2055340000, 0.3577540000, 0.6910330000", \
                        "0.0829606000, 0.0896240000, 0.1041600000, 0.1358930000, 0.2053000000, 0.3573970000, 0.6905120000", \
                        "0.0828936000, 0.0895622000, 0.1041020000, 0.1358370000, 0.2052430000, 0.3573360000, 0.6904000000", \
                        "0.0826123000, 0.0893308000, 0.1039540000, 0.1357870000, 0.2052490000, 0.3573320000, 0.6903940000", \
                        "0.0904884000, 0.0968970000, 0.1104360000, 0.1405680000, 0.2077330000, 0.3575270000, 0.6904080000", \
                        "0.1182800000, 0.1249600000, 0.1392780000, 0.1699460000, 0.2351540000, 0.3754740000, 0.6956550000", \
                        "0.1909300000, 0.1989640000, 0.2159840000, 0.2504040000, 0.3192320000, 0.4592790000, 0.7580670000");
                }
            }
        }
    }
}
