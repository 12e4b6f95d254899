/* aoi211_1 at ss_n40C_1v60: written by tcl/char.tcl from ngspice runs on aoi211_1.rc.spice (aoi211_1); do not edit. */
library ("dulab_aoi211_1__ss_n40C_1v60") {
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
    default_operating_conditions : "ss_n40C_1v60";
    operating_conditions ("ss_n40C_1v60") {
        voltage : 1.6000000000;
        process : 1.0000000000;
        temperature : -40.0000000000;
        tree_type : "balanced_tree";
    }
    nom_process : 1.0000000000;
    nom_temperature : -40.0000000000;
    nom_voltage : 1.6000000000;
    voltage_map("VGND", 0.0000000000);
    voltage_map("VNB", 0.0000000000);
    voltage_map("VPB", 1.6000000000);
    voltage_map("VPWR", 1.6000000000);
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
    cell ("aoi211_1") {
        leakage_power () {
            value : 1.882009e-07;
            when : "!A1&!A2&!B1&!C1";
        }
        leakage_power () {
            value : 3.949584e-04;
            when : "!A1&!A2&!B1&C1";
        }
        leakage_power () {
            value : 9.341709e-07;
            when : "!A1&!A2&B1&!C1";
        }
        leakage_power () {
            value : 3.949584e-04;
            when : "!A1&!A2&B1&C1";
        }
        leakage_power () {
            value : 2.710417e-07;
            when : "!A1&A2&!B1&!C1";
        }
        leakage_power () {
            value : 3.949584e-04;
            when : "!A1&A2&!B1&C1";
        }
        leakage_power () {
            value : 9.345485e-07;
            when : "!A1&A2&B1&!C1";
        }
        leakage_power () {
            value : 3.949584e-04;
            when : "!A1&A2&B1&C1";
        }
        leakage_power () {
            value : 2.464848e-07;
            when : "A1&!A2&!B1&!C1";
        }
        leakage_power () {
            value : 3.949584e-04;
            when : "A1&!A2&!B1&C1";
        }
        leakage_power () {
            value : 9.343181e-07;
            when : "A1&!A2&B1&!C1";
        }
        leakage_power () {
            value : 3.949584e-04;
            when : "A1&!A2&B1&C1";
        }
        leakage_power () {
            value : 1.137445e-06;
            when : "A1&A2&!B1&!C1";
        }
        leakage_power () {
            value : 3.949583e-04;
            when : "A1&A2&!B1&C1";
        }
        leakage_power () {
            value : 9.344383e-07;
            when : "A1&A2&B1&!C1";
        }
        leakage_power () {
            value : 3.949584e-04;
            when : "A1&A2&B1&C1";
        }
        area : 7.5072000000;
        cell_footprint : "dulab__aoi211";
        cell_leakage_power : 1.978280e-04;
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
        pin ("A1") {
            direction : "input";
            capacitance : 0.0023840906;
            rise_capacitance : 0.0023851438;
            fall_capacitance : 0.0023830375;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("-0.0021138880, -0.0021054880, -0.0020979040, -0.0020891200, -0.0020716320, -0.0020458400, -0.0020150240");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0028306080, 0.0028479520, 0.0028507040, 0.0028520000, 0.0028512320, 0.0028497600, 0.0028483040");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("A2") {
            direction : "input";
            capacitance : 0.0022602562;
            rise_capacitance : 0.0022711000;
            fall_capacitance : 0.0022494125;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("-0.0024298240, -0.0024224160, -0.0024192800, -0.0024193600, -0.0024189120, -0.0024187520, -0.0024184320");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0023928160, 0.0024106880, 0.0024140320, 0.0024162880, 0.0024168160, 0.0024173440, 0.0024176320");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("B1") {
            direction : "input";
            capacitance : 0.0023631281;
            rise_capacitance : 0.0023635000;
            fall_capacitance : 0.0023627563;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("-0.0022676000, -0.0022787360, -0.0023000320, -0.0023220960, -0.0023363520, -0.0023460160, -0.0023531840");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0022542240, 0.0022737920, 0.0022979520, 0.0023207520, 0.0023352000, 0.0023448320, 0.0023518080");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("C1") {
            direction : "input";
            capacitance : 0.0024293937;
            rise_capacitance : 0.0024297625;
            fall_capacitance : 0.0024290250;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("-0.0012401024, -0.0012431120, -0.0012439520, -0.0012446800, -0.0012448368, -0.0012450208, -0.0012449296");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0012505184, 0.0012477200, 0.0012460544, 0.0012459136, 0.0012460288, 0.0012460400, 0.0012459664");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "!((A1 & A2) | B1 | C1)";
            max_capacitance : 0.0185737425;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                related_pin : "A1";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011439900, 0.0026174200, 0.0059885900, 0.0137017000, 0.0313492000, 0.0717263000");
                    values("0.0126712640, 0.0135226208, 0.0154484224, 0.0197984448, 0.0294651840, 0.0501944640, 0.1040223360", \
                        "0.0125489440, 0.0134125248, 0.0153660224, 0.0197656448, 0.0295343040, 0.0504735040, 0.1042191360", \
                        "0.0123717920, 0.0132325728, 0.0151884224, 0.0196134848, 0.0294992640, 0.0507808640, 0.0954063360", \
                        "0.0122666400, 0.0131111808, 0.0150397824, 0.0194362048, 0.0294098240, 0.0513507840, 0.0973951360", \
                        "0.0122538400, 0.0130890368, 0.0149972224, 0.0193467648, 0.0292971840, 0.0518741440, 0.1008783360", \
                        "0.0122879200, 0.0131184288, 0.0150172224, 0.0193549248, 0.0292643840, 0.0519403840, 0.1034255360", \
                        "0.0123337440, 0.0131626208, 0.0150570624, 0.0194022848, 0.0293055040, 0.0519277440, 0.1036735360");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011439900, 0.0026174200, 0.0059885900, 0.0137017000, 0.0313492000, 0.0717263000");
                    values("0.0016517280, 0.0008337088, -0.0010387776, -0.0053266272, -0.0151570400, -0.0376460640, -0.0890976800", \
                        "0.0016192960, 0.0008016928, -0.0010702016, -0.0053531232, -0.0151766240, -0.0376923840, -0.0891794400", \
                        "0.0015634880, 0.0007454848, -0.0011261376, -0.0054135552, -0.0152382240, -0.0377555840, -0.0893468800", \
                        "0.0014921120, 0.0006773888, -0.0011903776, -0.0054727232, -0.0152946240, -0.0378141120, -0.0894070240", \
                        "0.0014140640, 0.0006017728, -0.0012595136, -0.0055309632, -0.0153394720, -0.0378476640, -0.0894383680", \
                        "0.0013764800, 0.0005613248, -0.0013050016, -0.0055820032, -0.0153862080, -0.0378801600, -0.0894586080", \
                        "0.0014113600, 0.0005922528, -0.0012821376, -0.0055743392, -0.0154013600, -0.0379115840, -0.0894852640");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011439900, 0.0026174200, 0.0059885900, 0.0137017000, 0.0313492000, 0.0717263000");
                    values("0.2977310000, 0.3316770000, 0.4083770000, 0.5816350000, 0.9747720000, 1.8705700000, 3.9192600000", \
                        "0.3035760000, 0.3379660000, 0.4155850000, 0.5906330000, 0.9854070000, 1.8824400000, 3.9339100000", \
                        "0.3279430000, 0.3621610000, 0.4398320000, 0.6154640000, 1.0124200000, 1.9115500000, 3.9596400000", \
                        "0.4075690000, 0.4412060000, 0.5178450000, 0.6924910000, 1.0893000000, 1.9904200000, 4.0410900000", \
                        "0.6251520000, 0.6584260000, 0.7342600000, 0.9071920000, 1.3016100000, 2.2015100000, 4.2537800000", \
                        "1.1795200000, 1.2193700000, 1.3059600000, 1.4893900000, 1.8829000000, 2.7804900000, 4.8298000000", \
                        "2.5276400000, 2.5891100000, 2.7162300000, 2.9673700000, 3.4509400000, 4.3940200000, 6.4444200000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011439900, 0.0026174200, 0.0059885900, 0.0137017000, 0.0313492000, 0.0717263000");
                    values("0.0457912000, 0.0515440000, 0.0642079000, 0.0916934000, 0.1513110000, 0.2827660000, 0.5792160000", \
                        "0.0538697000, 0.0595709000, 0.0721620000, 0.0996628000, 0.1593440000, 0.2911830000, 0.5880280000", \
                        "0.0772432000, 0.0826744000, 0.0948927000, 0.1219580000, 0.1814600000, 0.3132300000, 0.6100700000", \
                        "0.1367510000, 0.1438500000, 0.1584920000, 0.1867170000, 0.2448460000, 0.3761910000, 0.6729230000", \
                        "0.2446380000, 0.2566720000, 0.2814680000, 0.3289760000, 0.4134600000, 0.5557370000, 0.8513520000", \
                        "0.4271440000, 0.4487880000, 0.4933380000, 0.5781770000, 0.7271910000, 0.9705430000, 1.3529900000", \
                        "0.6912950000, 0.7332460000, 0.8192510000, 0.9811370000, 1.2597600000, 1.7020600000, 2.3741400000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011439900, 0.0026174200, 0.0059885900, 0.0137017000, 0.0313492000, 0.0717263000");
                    values("0.2442650000, 0.2857700000, 0.3806870000, 0.5976570000, 1.0935000000, 2.2271800000, 4.8203800000", \
                        "0.2442770000, 0.2857760000, 0.3806890000, 0.5980490000, 1.0939800000, 2.2280700000, 4.8227500000", \
                        "0.2442980000, 0.2857880000, 0.3806940000, 0.5976570000, 1.0941100000, 2.2282400000, 4.8222600000", \
                        "0.2443390000, 0.2858100000, 0.3807060000, 0.5981000000, 1.0942000000, 2.2282300000, 4.8225900000", \
                        "0.2476000000, 0.2876790000, 0.3811940000, 0.5979430000, 1.0941500000, 2.2283100000, 4.8221700000", \
                        "0.3047030000, 0.3437710000, 0.4303040000, 0.6281680000, 1.1012200000, 2.2291900000, 4.8231200000", \
                        "0.4880600000, 0.5321690000, 0.6276070000, 0.8357950000, 1.2798500000, 2.3025500000, 4.8251200000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011439900, 0.0026174200, 0.0059885900, 0.0137017000, 0.0313492000, 0.0717263000");
                    values("0.0491423000, 0.0557101000, 0.0703784000, 0.1030110000, 0.1762370000, 0.3432060000, 0.7267790000", \
                        "0.0484222000, 0.0550567000, 0.0698307000, 0.1027190000, 0.1762010000, 0.3434110000, 0.7270310000", \
                        "0.0479116000, 0.0540576000, 0.0683670000, 0.1016150000, 0.1757710000, 0.3433120000, 0.7272270000", \
                        "0.0675714000, 0.0729294000, 0.0839580000, 0.1099930000, 0.1765160000, 0.3429760000, 0.7272170000", \
                        "0.1175830000, 0.1259880000, 0.1431500000, 0.1762300000, 0.2362590000, 0.3676200000, 0.7271520000", \
                        "0.2242660000, 0.2390430000, 0.2686770000, 0.3239870000, 0.4182830000, 0.5750840000, 0.8573550000", \
                        "0.4685890000, 0.4963560000, 0.5510210000, 0.6493180000, 0.8093910000, 1.0612800000, 1.4599600000");
                }
            }
            internal_power () {
                related_pin : "A2";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011439900, 0.0026174200, 0.0059885900, 0.0137017000, 0.0313492000, 0.0717263000");
                    values("0.0145338400, 0.0153651328, 0.0172602624, 0.0215630848, 0.0310747840, 0.0511544640, 0.1058351360", \
                        "0.0144710880, 0.0153083328, 0.0172169024, 0.0215445248, 0.0311514240, 0.0514717440, 0.1059647360", \
                        "0.0143848160, 0.0152256128, 0.0171413824, 0.0214941248, 0.0312123840, 0.0519162240, 0.1059455360", \
                        "0.0143425440, 0.0151777728, 0.0170863424, 0.0214326848, 0.0313026240, 0.0528117440, 0.0973119360", \
                        "0.0143686240, 0.0151992128, 0.0170985024, 0.0214262848, 0.0313402240, 0.0537595840, 0.1017727360", \
                        "0.0144333280, 0.0152616128, 0.0171564224, 0.0214845248, 0.0313816640, 0.0540018240, 0.1052959360", \
                        "0.0145128160, 0.0153401728, 0.0172322624, 0.0215549248, 0.0314506240, 0.0540760640, 0.1057647360");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011439900, 0.0026174200, 0.0059885900, 0.0137017000, 0.0313492000, 0.0717263000");
                    values("0.0016170240, 0.0007987328, -0.0010741856, -0.0053602432, -0.0151944960, -0.0376884160, -0.0891488160", \
                        "0.0015816800, 0.0007640128, -0.0011076896, -0.0053921632, -0.0152152160, -0.0377314400, -0.0892185920", \
                        "0.0015316000, 0.0007127328, -0.0011601216, -0.0054492512, -0.0152745120, -0.0377932160, -0.0892828000", \
                        "0.0014857120, 0.0006681568, -0.0012039936, -0.0054917632, -0.0153205920, -0.0378452000, -0.0894416480", \
                        "0.0014557760, 0.0006393728, -0.0012300416, -0.0055133472, -0.0153394720, -0.0378632000, -0.0894643360", \
                        "0.0014632160, 0.0006452288, -0.0012272736, -0.0055153472, -0.0153407680, -0.0378623040, -0.0894645760", \
                        "0.0015195360, 0.0006995648, -0.0011775616, -0.0054761152, -0.0153152320, -0.0378485120, -0.0894540800");
                }
            }
            timing () {
                related_pin : "A2";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011439900, 0.0026174200, 0.0059885900, 0.0137017000, 0.0313492000, 0.0717263000");
                    values("0.3690760000, 0.4037040000, 0.4824190000, 0.6611400000, 1.0673700000, 1.9923900000, 4.1086000000", \
                        "0.3769250000, 0.4117640000, 0.4908520000, 0.6702050000, 1.0771400000, 2.0034400000, 4.1206000000", \
                        "0.4043320000, 0.4392410000, 0.5185520000, 0.6983610000, 1.1061500000, 2.0332300000, 4.1508900000", \
                        "0.4854400000, 0.5201650000, 0.5991820000, 0.7786460000, 1.1867100000, 2.1148300000, 4.2301600000", \
                        "0.7023540000, 0.7368960000, 0.8155260000, 0.9941330000, 1.4012200000, 2.3288900000, 4.4451700000", \
                        "1.2672300000, 1.3057800000, 1.3907000000, 1.5736600000, 1.9799700000, 2.9061800000, 5.0212100000", \
                        "2.6573400000, 2.7122100000, 2.8292100000, 3.0693500000, 3.5497500000, 4.5093900000, 6.6240500000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011439900, 0.0026174200, 0.0059885900, 0.0137017000, 0.0313492000, 0.0717263000");
                    values("0.0517148000, 0.0574081000, 0.0699834000, 0.0973917000, 0.1569990000, 0.2884990000, 0.5850620000", \
                        "0.0600598000, 0.0657265000, 0.0782590000, 0.1056570000, 0.1652980000, 0.2971250000, 0.5939750000", \
                        "0.0814435000, 0.0870059000, 0.0993904000, 0.1265980000, 0.1861620000, 0.3179700000, 0.6148120000", \
                        "0.1362090000, 0.1427260000, 0.1565530000, 0.1849460000, 0.2441870000, 0.3760140000, 0.6729170000", \
                        "0.2494670000, 0.2597270000, 0.2809190000, 0.3219510000, 0.3976390000, 0.5387090000, 0.8366980000", \
                        "0.4604460000, 0.4789280000, 0.5170770000, 0.5897910000, 0.7179720000, 0.9297630000, 1.2863400000", \
                        "0.8151960000, 0.8517960000, 0.9269460000, 1.0684600000, 1.3126400000, 1.6990000000, 2.2846400000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011439900, 0.0026174200, 0.0059885900, 0.0137017000, 0.0313492000, 0.0717263000");
                    values("0.2969760000, 0.3401660000, 0.4387050000, 0.6633780000, 1.1760700000, 2.3469700000, 5.0237400000", \
                        "0.2969810000, 0.3401680000, 0.4387080000, 0.6637300000, 1.1766000000, 2.3478800000, 5.0249100000", \
                        "0.2969860000, 0.3401760000, 0.4387180000, 0.6634120000, 1.1765900000, 2.3478700000, 5.0249100000", \
                        "0.2970050000, 0.3401870000, 0.4387290000, 0.6636310000, 1.1765900000, 2.3478000000, 5.0255800000", \
                        "0.2977210000, 0.3405720000, 0.4388420000, 0.6636320000, 1.1766300000, 2.3479400000, 5.0254300000", \
                        "0.3450920000, 0.3853530000, 0.4753730000, 0.6854900000, 1.1805900000, 2.3477700000, 5.0249200000", \
                        "0.5162500000, 0.5616610000, 0.6605570000, 0.8765740000, 1.3381600000, 2.4101300000, 5.0253900000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011439900, 0.0026174200, 0.0059885900, 0.0137017000, 0.0313492000, 0.0717263000");
                    values("0.0487353000, 0.0553031000, 0.0700154000, 0.1027440000, 0.1761070000, 0.3431700000, 0.7268260000", \
                        "0.0482856000, 0.0548691000, 0.0696091000, 0.1025390000, 0.1760480000, 0.3433830000, 0.7272010000", \
                        "0.0480558000, 0.0544211000, 0.0688974000, 0.1018480000, 0.1757800000, 0.3433190000, 0.7269790000", \
                        "0.0596359000, 0.0652120000, 0.0775751000, 0.1065960000, 0.1764600000, 0.3430880000, 0.7272100000", \
                        "0.0970389000, 0.1039600000, 0.1187420000, 0.1493020000, 0.2124420000, 0.3582050000, 0.7275790000", \
                        "0.1819830000, 0.1934190000, 0.2169300000, 0.2621860000, 0.3433230000, 0.4937290000, 0.8086530000", \
                        "0.3770710000, 0.3980570000, 0.4405450000, 0.5196490000, 0.6504460000, 0.8627620000, 1.2245400000");
                }
            }
            internal_power () {
                related_pin : "B1";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011439900, 0.0026174200, 0.0059885900, 0.0137017000, 0.0313492000, 0.0717263000");
                    values("0.0134608640, 0.0143005088, 0.0162071424, 0.0205226048, 0.0300632640, 0.0502221440, 0.1047503360", \
                        "0.0133581920, 0.0142019488, 0.0161161024, 0.0204602048, 0.0300912640, 0.0504570240, 0.1047999360", \
                        "0.0132300480, 0.0140722688, 0.0159833024, 0.0203550848, 0.0300970240, 0.0508661440, 0.1047663360", \
                        "0.0131425920, 0.0139804608, 0.0158775424, 0.0202318848, 0.0301071040, 0.0516715840, 0.0962911360", \
                        "0.0131105760, 0.0139382848, 0.0158356224, 0.0201749248, 0.0300855040, 0.0525072640, 0.1005967360", \
                        "0.0131122720, 0.0139378528, 0.0158337024, 0.0201698048, 0.0300645440, 0.0526858240, 0.1039775360", \
                        "0.0131279200, 0.0139472768, 0.0158377024, 0.0201632448, 0.0300519040, 0.0526877440, 0.1043871360");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011439900, 0.0026174200, 0.0059885900, 0.0137017000, 0.0313492000, 0.0717263000");
                    values("0.0002886672, -0.0005331232, -0.0024138688, -0.0067173888, -0.0165874624, -0.0391555696, -0.0906719600", \
                        "0.0002809632, -0.0005391280, -0.0024160352, -0.0067190640, -0.0165736320, -0.0391374752, -0.0907547424", \
                        "0.0002516624, -0.0005636880, -0.0024333856, -0.0067279696, -0.0165745280, -0.0391323904, -0.0907472160", \
                        "0.0001445392, -0.0006609504, -0.0025132848, -0.0067810944, -0.0166003136, -0.0391396320, -0.0907783920", \
                        "-0.0000398320, -0.0008416656, -0.0026819936, -0.0069207680, -0.0166953440, -0.0391910640, -0.0907997392", \
                        "-0.0001866832, -0.0009968496, -0.0028508448, -0.0071018832, -0.0168653136, -0.0393144496, -0.0908704960", \
                        "-0.0002421872, -0.0010586288, -0.0029277536, -0.0072091024, -0.0170161952, -0.0394894288, -0.0910137168");
                }
            }
            timing () {
                related_pin : "B1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011439900, 0.0026174200, 0.0059885900, 0.0137017000, 0.0313492000, 0.0717263000");
                    values("0.3500050000, 0.3849180000, 0.4640090000, 0.6429740000, 1.0489600000, 1.9733700000, 4.0859800000", \
                        "0.3554420000, 0.3905070000, 0.4699580000, 0.6498230000, 1.0570800000, 1.9830000000, 4.0971300000", \
                        "0.3793800000, 0.4143280000, 0.4936450000, 0.6738340000, 1.0820700000, 2.0094600000, 4.1247400000", \
                        "0.4566760000, 0.4914600000, 0.5702190000, 0.7496350000, 1.1575200000, 2.0857800000, 4.2013100000", \
                        "0.6753880000, 0.7100200000, 0.7885660000, 0.9672830000, 1.3739300000, 2.3009100000, 4.4166200000", \
                        "1.2685000000, 1.3094800000, 1.3978900000, 1.5824700000, 1.9891000000, 2.9153100000, 5.0297300000", \
                        "2.6935100000, 2.7606700000, 2.9015100000, 3.1758200000, 3.6850300000, 4.6477000000, 6.7647300000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011439900, 0.0026174200, 0.0059885900, 0.0137017000, 0.0313492000, 0.0717263000");
                    values("0.0281403000, 0.0312662000, 0.0381885000, 0.0534345000, 0.0872736000, 0.1635300000, 0.3370980000", \
                        "0.0367805000, 0.0398714000, 0.0468011000, 0.0620245000, 0.0958599000, 0.1721120000, 0.3456680000", \
                        "0.0610087000, 0.0642583000, 0.0709649000, 0.0859497000, 0.1197190000, 0.1959710000, 0.3695250000", \
                        "0.1098330000, 0.1155170000, 0.1271180000, 0.1490540000, 0.1873790000, 0.2632950000, 0.4367410000", \
                        "0.1966660000, 0.2071500000, 0.2284550000, 0.2683860000, 0.3369150000, 0.4469030000, 0.6267970000", \
                        "0.3418190000, 0.3622180000, 0.4035270000, 0.4797930000, 0.6077770000, 0.8076610000, 1.1085000000", \
                        "0.5362520000, 0.5793090000, 0.6657220000, 0.8215620000, 1.0746900000, 1.4554400000, 2.0085900000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011439900, 0.0026174200, 0.0059885900, 0.0137017000, 0.0313492000, 0.0717263000");
                    values("0.2969640000, 0.3401650000, 0.4387040000, 0.6633780000, 1.1760700000, 2.3469700000, 5.0237400000", \
                        "0.2969690000, 0.3401660000, 0.4388880000, 0.6637060000, 1.1766000000, 2.3478500000, 5.0250000000", \
                        "0.2969780000, 0.3401720000, 0.4389000000, 0.6634170000, 1.1765800000, 2.3479300000, 5.0248100000", \
                        "0.2969810000, 0.3401850000, 0.4388930000, 0.6637160000, 1.1766200000, 2.3479000000, 5.0254100000", \
                        "0.2988740000, 0.3411370000, 0.4390670000, 0.6637020000, 1.1765900000, 2.3477100000, 5.0255700000", \
                        "0.3735250000, 0.4119100000, 0.4946880000, 0.6944730000, 1.1811400000, 2.3479000000, 5.0250500000", \
                        "0.6388220000, 0.6854130000, 0.7824600000, 0.9812940000, 1.3944100000, 2.4183200000, 5.0255800000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011439900, 0.0026174200, 0.0059885900, 0.0137017000, 0.0313492000, 0.0717263000");
                    values("0.0287573000, 0.0325976000, 0.0413102000, 0.0607629000, 0.1042510000, 0.2031610000, 0.4297540000", \
                        "0.0282385000, 0.0321965000, 0.0410712000, 0.0606506000, 0.1041980000, 0.2031330000, 0.4295680000", \
                        "0.0321803000, 0.0353857000, 0.0429307000, 0.0609154000, 0.1040880000, 0.2031320000, 0.4295930000", \
                        "0.0581322000, 0.0614813000, 0.0685993000, 0.0825571000, 0.1151860000, 0.2042890000, 0.4295570000", \
                        "0.1139170000, 0.1193300000, 0.1305750000, 0.1526330000, 0.1926710000, 0.2619760000, 0.4452180000", \
                        "0.2386800000, 0.2478120000, 0.2664110000, 0.3025230000, 0.3671050000, 0.4762590000, 0.6534720000", \
                        "0.5429220000, 0.5587420000, 0.5899670000, 0.6486070000, 0.7535390000, 0.9291990000, 1.2143700000");
                }
            }
            internal_power () {
                related_pin : "C1";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011439900, 0.0026174200, 0.0059885900, 0.0137017000, 0.0313492000, 0.0717263000");
                    values("0.0125017920, 0.0133461568, 0.0152618624, 0.0195888448, 0.0291834240, 0.0494762240, 0.1037775360", \
                        "0.0123624160, 0.0132023968, 0.0151298624, 0.0194867648, 0.0291610240, 0.0496584640, 0.1037999360", \
                        "0.0121966080, 0.0130339488, 0.0149597824, 0.0193478848, 0.0291280640, 0.0500274240, 0.1037615360", \
                        "0.0120721120, 0.0129028448, 0.0148143424, 0.0191768448, 0.0290770240, 0.0507408640, 0.0955903360", \
                        "0.0120049600, 0.0128321568, 0.0147345024, 0.0190790848, 0.0290002240, 0.0514578240, 0.0996943360", \
                        "0.0119727040, 0.0127965248, 0.0146929024, 0.0190298048, 0.0289365440, 0.0515656640, 0.1028863360", \
                        "0.0119671680, 0.0127891808, 0.0146809024, 0.0190080448, 0.0288915840, 0.0515181440, 0.1032287360");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011439900, 0.0026174200, 0.0059885900, 0.0137017000, 0.0313492000, 0.0717263000");
                    values("-0.0007655774, -0.0015810354, -0.0034545488, -0.0077554451, -0.0176180661, -0.0401888470, -0.0917468758", \
                        "-0.0007850022, -0.0015892464, -0.0034483574, -0.0077362070, -0.0175890418, -0.0401667638, -0.0918437074", \
                        "-0.0008643088, -0.0016515632, -0.0034840112, -0.0077391610, -0.0175635757, -0.0401227045, -0.0917901112", \
                        "-0.0010348000, -0.0018099120, -0.0036127312, -0.0078198910, -0.0175930589, -0.0401129906, -0.0917575283", \
                        "-0.0012641200, -0.0020463520, -0.0038502608, -0.0080299664, -0.0177373152, -0.0401865333, -0.0917809938", \
                        "-0.0014366112, -0.0022374992, -0.0040751312, -0.0082949456, -0.0180041616, -0.0403867248, -0.0918946494", \
                        "-0.0015184256, -0.0023306496, -0.0041933024, -0.0084616128, -0.0182446416, -0.0406732176, -0.0921338480");
                }
            }
            timing () {
                related_pin : "C1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011439900, 0.0026174200, 0.0059885900, 0.0137017000, 0.0313492000, 0.0717263000");
                    values("0.3018510000, 0.3368860000, 0.4161090000, 0.5950840000, 1.0007200000, 1.9243500000, 4.0348100000", \
                        "0.3055710000, 0.3406830000, 0.4204290000, 0.6004830000, 1.0076700000, 1.9330100000, 4.0447100000", \
                        "0.3262650000, 0.3612340000, 0.4408700000, 0.6213600000, 1.0298400000, 1.9570900000, 4.0703300000", \
                        "0.3994760000, 0.4341720000, 0.5132100000, 0.6927770000, 1.1009000000, 2.0292900000, 4.1446300000", \
                        "0.6178210000, 0.6523250000, 0.7308580000, 0.9094630000, 1.3160800000, 2.2430600000, 4.3588100000", \
                        "1.2145500000, 1.2582300000, 1.3498100000, 1.5314400000, 1.9358600000, 2.8604000000, 4.9737700000", \
                        "2.5579600000, 2.6362200000, 2.7983600000, 3.1089200000, 3.6582700000, 4.6158700000, 6.7233400000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011439900, 0.0026174200, 0.0059885900, 0.0137017000, 0.0313492000, 0.0717263000");
                    values("0.0252079000, 0.0281947000, 0.0348160000, 0.0496877000, 0.0832733000, 0.1596780000, 0.3342140000", \
                        "0.0337924000, 0.0367817000, 0.0434441000, 0.0583418000, 0.0919658000, 0.1683950000, 0.3429200000", \
                        "0.0567276000, 0.0603169000, 0.0674593000, 0.0822748000, 0.1159410000, 0.1923740000, 0.3669060000", \
                        "0.1002160000, 0.1067380000, 0.1196870000, 0.1433770000, 0.1834560000, 0.2597640000, 0.4342000000", \
                        "0.1760490000, 0.1883750000, 0.2126850000, 0.2565090000, 0.3289480000, 0.4422350000, 0.6242660000", \
                        "0.2973470000, 0.3219290000, 0.3699480000, 0.4547180000, 0.5911790000, 0.7979970000, 1.1042200000", \
                        "0.4350280000, 0.4884670000, 0.5911680000, 0.7670490000, 1.0390200000, 1.4345800000, 1.9985100000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011439900, 0.0026174200, 0.0059885900, 0.0137017000, 0.0313492000, 0.0717263000");
                    values("0.2969350000, 0.3401510000, 0.4387200000, 0.6634560000, 1.1761300000, 2.3470200000, 5.0237500000", \
                        "0.2969240000, 0.3402640000, 0.4388870000, 0.6636210000, 1.1766100000, 2.3478500000, 5.0247500000", \
                        "0.2968850000, 0.3402660000, 0.4388820000, 0.6634550000, 1.1765700000, 2.3477700000, 5.0248900000", \
                        "0.2965940000, 0.3400980000, 0.4388230000, 0.6636800000, 1.1766100000, 2.3479000000, 5.0253200000", \
                        "0.2965490000, 0.3389070000, 0.4363310000, 0.6635280000, 1.1766100000, 2.3476800000, 5.0254300000", \
                        "0.4189600000, 0.4545090000, 0.5272820000, 0.7109090000, 1.1827200000, 2.3477500000, 5.0253300000", \
                        "0.7821760000, 0.8342200000, 0.9380130000, 1.1370800000, 1.5114600000, 2.4556700000, 5.0256100000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011439900, 0.0026174200, 0.0059885900, 0.0137017000, 0.0313492000, 0.0717263000");
                    values("0.0243354000, 0.0283336000, 0.0374058000, 0.0574857000, 0.1018330000, 0.2019040000, 0.4305380000", \
                        "0.0242243000, 0.0282551000, 0.0373794000, 0.0574890000, 0.1018200000, 0.2018790000, 0.4303520000", \
                        "0.0306392000, 0.0335531000, 0.0408616000, 0.0585521000, 0.1017750000, 0.2018750000, 0.4303190000", \
                        "0.0594440000, 0.0626399000, 0.0694597000, 0.0832324000, 0.1148570000, 0.2035210000, 0.4303740000", \
                        "0.1213360000, 0.1258380000, 0.1357230000, 0.1563010000, 0.1951520000, 0.2638480000, 0.4473360000", \
                        "0.2637670000, 0.2698700000, 0.2837970000, 0.3147710000, 0.3750520000, 0.4816520000, 0.6591830000", \
                        "0.6166790000, 0.6251090000, 0.6418850000, 0.6853590000, 0.7754890000, 0.9435450000, 1.2255800000");
                }
            }
        }
    }
}
