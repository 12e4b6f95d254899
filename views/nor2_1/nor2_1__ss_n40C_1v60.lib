/* nor2_1 at ss_n40C_1v60: written by tcl/char.tcl from ngspice runs on nor2_1.rc.spice (nor2_1); do not edit. */
library ("dulab_nor2_1__ss_n40C_1v60") {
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
    cell ("nor2_1") {
        leakage_power () {
            value : 1.806738e-07;
            when : "!A&!B";
        }
        leakage_power () {
            value : 3.949584e-04;
            when : "!A&B";
        }
        leakage_power () {
            value : 9.356061e-07;
            when : "A&!B";
        }
        leakage_power () {
            value : 3.949648e-04;
            when : "A&B";
        }
        area : 5.0048000000;
        cell_footprint : "dulab__nor2";
        cell_leakage_power : 1.977599e-04;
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
            capacitance : 0.0024060531;
            rise_capacitance : 0.0024066500;
            fall_capacitance : 0.0024054562;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("-0.0023629280, -0.0023709760, -0.0023912160, -0.0024085120, -0.0024202080, -0.0024287040, -0.0024353120");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0023207040, 0.0023582720, 0.0023855680, 0.0024058240, 0.0024181280, 0.0024272000, 0.0024342720");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0025317719;
            rise_capacitance : 0.0025316812;
            fall_capacitance : 0.0025318625;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("-0.0012497408, -0.0012549136, -0.0012562832, -0.0012577328, -0.0012577408, -0.0012579504, -0.0012578800");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0012648256, 0.0012614016, 0.0012592176, 0.0012588128, 0.0012585936, 0.0012587200, 0.0012587952");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "!(A | B)";
            max_capacitance : 0.0338059212;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012676100, 0.0032136900, 0.0081474400, 0.0206556000, 0.0523667000, 0.1327610000");
                    values("0.0085875360, 0.0096096512, 0.0121528768, 0.0185087168, 0.0345032320, 0.0749235840, 0.1768451200", \
                        "0.0084520640, 0.0094791392, 0.0120480768, 0.0184576768, 0.0345333120, 0.0750176640, 0.1769107200", \
                        "0.0083317920, 0.0093456352, 0.0118995968, 0.0183205568, 0.0344494720, 0.0750136640, 0.1770771200", \
                        "0.0082642400, 0.0092652992, 0.0117948288, 0.0181819968, 0.0343088320, 0.0749744640, 0.1772547200", \
                        "0.0082266240, 0.0092221312, 0.0117376608, 0.0180973568, 0.0341830720, 0.0748808640, 0.1775507200", \
                        "0.0082061120, 0.0091981312, 0.0117074368, 0.0180519168, 0.0341097920, 0.0747741440, 0.1777363200", \
                        "0.0081924320, 0.0091823712, 0.0116876288, 0.0180251968, 0.0340688320, 0.0747055040, 0.1776803200");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012676100, 0.0032136900, 0.0081474400, 0.0206556000, 0.0523667000, 0.1327610000");
                    values("0.0000929776, -0.0008863712, -0.0033695008, -0.0096672336, -0.0256555696, -0.0662723808, -0.1691022000", \
                        "0.0000419440, -0.0009347984, -0.0034167104, -0.0097188192, -0.0257038848, -0.0662568368, -0.1691208432", \
                        "-0.0000444144, -0.0010151184, -0.0034826128, -0.0097709904, -0.0257504000, -0.0663086080, -0.1691748064", \
                        "-0.0001804016, -0.0011392720, -0.0035866688, -0.0098438704, -0.0257963344, -0.0663388336, -0.1692017920", \
                        "-0.0003205456, -0.0012809680, -0.0037249344, -0.0099594000, -0.0258719440, -0.0663784608, -0.1692224032", \
                        "-0.0004025440, -0.0013707152, -0.0038301376, -0.0100826240, -0.0259887952, -0.0664564528, -0.1692620576", \
                        "-0.0004307664, -0.0014047248, -0.0038764848, -0.0101529408, -0.0260934880, -0.0665721280, -0.1693438032");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012676100, 0.0032136900, 0.0081474400, 0.0206556000, 0.0523667000, 0.1327610000");
                    values("0.1333420000, 0.1592270000, 0.2235580000, 0.3841500000, 0.7885140000, 1.8113700000, 4.4056100000", \
                        "0.1409310000, 0.1669130000, 0.2317800000, 0.3934240000, 0.7989010000, 1.8228000000, 4.4152000000", \
                        "0.1693090000, 0.1949360000, 0.2594270000, 0.4213810000, 0.8281320000, 1.8535800000, 4.4476900000", \
                        "0.2506520000, 0.2759960000, 0.3398880000, 0.5010310000, 0.9077270000, 1.9345600000, 4.5310200000", \
                        "0.4674260000, 0.4967140000, 0.5631620000, 0.7237930000, 1.1295000000, 2.1558700000, 4.7535400000", \
                        "0.9926260000, 1.0394700000, 1.1392700000, 1.3402100000, 1.7560500000, 2.7822500000, 5.3795400000", \
                        "2.2336500000, 2.3272100000, 2.5165900000, 2.8582900000, 3.4479400000, 4.5465600000, 7.1472100000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012676100, 0.0032136900, 0.0081474400, 0.0206556000, 0.0523667000, 0.1327610000");
                    values("0.0235387000, 0.0273004000, 0.0363786000, 0.0583591000, 0.1126420000, 0.2492340000, 0.5962190000", \
                        "0.0320086000, 0.0357162000, 0.0447590000, 0.0667676000, 0.1212090000, 0.2578950000, 0.6031940000", \
                        "0.0549136000, 0.0593355000, 0.0687442000, 0.0905490000, 0.1450220000, 0.2820010000, 0.6280210000", \
                        "0.0983552000, 0.1061570000, 0.1227770000, 0.1546710000, 0.2124270000, 0.3493230000, 0.6958840000", \
                        "0.1751700000, 0.1896700000, 0.2203320000, 0.2782930000, 0.3777970000, 0.5397850000, 0.8857220000", \
                        "0.2999330000, 0.3286880000, 0.3885760000, 0.4990050000, 0.6828250000, 0.9723330000, 1.4217500000", \
                        "0.4470360000, 0.5090240000, 0.6356830000, 0.8612680000, 1.2200600000, 1.7605500000, 2.5688900000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012676100, 0.0032136900, 0.0081474400, 0.0206556000, 0.0523667000, 0.1327610000");
                    values("0.1093500000, 0.1414950000, 0.2228800000, 0.4289730000, 0.9510930000, 2.2746100000, 5.6298600000", \
                        "0.1093510000, 0.1414900000, 0.2228800000, 0.4289740000, 0.9510900000, 2.2746100000, 5.6298600000", \
                        "0.1093530000, 0.1414880000, 0.2228870000, 0.4289760000, 0.9510890000, 2.2746200000, 5.6298600000", \
                        "0.1095550000, 0.1415380000, 0.2228800000, 0.4289800000, 0.9510900000, 2.2746300000, 5.6298600000", \
                        "0.1335980000, 0.1606620000, 0.2330380000, 0.4295620000, 0.9511390000, 2.2746600000, 5.6298600000", \
                        "0.2207000000, 0.2527770000, 0.3266180000, 0.4965100000, 0.9660060000, 2.2746700000, 5.6298800000", \
                        "0.4518910000, 0.4985900000, 0.5958750000, 0.7922050000, 1.2201300000, 2.3508500000, 5.6299500000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012676100, 0.0032136900, 0.0081474400, 0.0206556000, 0.0523667000, 0.1327610000");
                    values("0.0183273000, 0.0226254000, 0.0334795000, 0.0610532000, 0.1313850000, 0.3104520000, 0.7648170000", \
                        "0.0178223000, 0.0222417000, 0.0332981000, 0.0610022000, 0.1313890000, 0.3104610000, 0.7648620000", \
                        "0.0237807000, 0.0269453000, 0.0358288000, 0.0612012000, 0.1313790000, 0.3104510000, 0.7648650000", \
                        "0.0426741000, 0.0481325000, 0.0595797000, 0.0814673000, 0.1377660000, 0.3104610000, 0.7648790000", \
                        "0.0835652000, 0.0931478000, 0.1127980000, 0.1490210000, 0.2116520000, 0.3424840000, 0.7649240000", \
                        "0.1787420000, 0.1963400000, 0.2312010000, 0.2928520000, 0.3956010000, 0.5652030000, 0.8846570000", \
                        "0.4185380000, 0.4529660000, 0.5175850000, 0.6242590000, 0.7942330000, 1.0695400000, 1.5210300000");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012676100, 0.0032136900, 0.0081474400, 0.0206556000, 0.0523667000, 0.1327610000");
                    values("0.0075489920, 0.0085854432, 0.0111480288, 0.0175211968, 0.0335425920, 0.0739895040, 0.1758835200", \
                        "0.0073606880, 0.0084004352, 0.0109897088, 0.0174192768, 0.0335037120, 0.0739738240, 0.1758435200", \
                        "0.0072060160, 0.0082277952, 0.0107970528, 0.0172410368, 0.0333926720, 0.0739656640, 0.1760019200", \
                        "0.0071077280, 0.0081149312, 0.0106547648, 0.0170578368, 0.0332075520, 0.0738951040, 0.1761939200", \
                        "0.0070401440, 0.0080399392, 0.0105641888, 0.0169357568, 0.0330371520, 0.0737555840, 0.1764483200", \
                        "0.0069916640, 0.0079872192, 0.0105031488, 0.0168568768, 0.0329270720, 0.0736064640, 0.1765875200", \
                        "0.0069681760, 0.0079581152, 0.0104644448, 0.0168066368, 0.0328571520, 0.0735048640, 0.1764931200");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012676100, 0.0032136900, 0.0081474400, 0.0206556000, 0.0523667000, 0.1327610000");
                    values("-0.0007824798, -0.0017439643, -0.0042114981, -0.0105051850, -0.0265077514, -0.0670672018, -0.1699040965", \
                        "-0.0008296160, -0.0017710870, -0.0042152877, -0.0104918584, -0.0264796253, -0.0670664266, -0.1699627750", \
                        "-0.0009706896, -0.0018880496, -0.0042827056, -0.0105124621, -0.0264684699, -0.0670320790, -0.1699262637", \
                        "-0.0011950512, -0.0021051248, -0.0044683024, -0.0106291952, -0.0265211083, -0.0670458026, -0.1699202908", \
                        "-0.0013846848, -0.0023205568, -0.0047136064, -0.0108590704, -0.0266718880, -0.0671194875, -0.1699494016", \
                        "-0.0014960800, -0.0024525104, -0.0048886880, -0.0110967264, -0.0269218256, -0.0672918016, -0.1700364704", \
                        "-0.0015488672, -0.0025178896, -0.0049796032, -0.0112371440, -0.0271416336, -0.0675481776, -0.1702232144");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012676100, 0.0032136900, 0.0081474400, 0.0206556000, 0.0523667000, 0.1327610000");
                    values("0.1169050000, 0.1431110000, 0.2078210000, 0.3686330000, 0.7729270000, 1.7956400000, 4.3895300000", \
                        "0.1219860000, 0.1482690000, 0.2136070000, 0.3757040000, 0.7813260000, 1.8050400000, 4.3969200000", \
                        "0.1468490000, 0.1726730000, 0.2375070000, 0.3999420000, 0.8070750000, 1.8324800000, 4.4262000000", \
                        "0.2262380000, 0.2516810000, 0.3157470000, 0.4771390000, 0.8841350000, 1.9111000000, 4.5071400000", \
                        "0.4451170000, 0.4773260000, 0.5447820000, 0.7048700000, 1.1103600000, 2.1367100000, 4.7343100000", \
                        "0.9417010000, 1.0013100000, 1.1226700000, 1.3449100000, 1.7582400000, 2.7820500000, 5.3784000000", \
                        "2.0734100000, 2.1912500000, 2.4250900000, 2.8374800000, 3.5092400000, 4.6137200000, 7.2042600000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012676100, 0.0032136900, 0.0081474400, 0.0206556000, 0.0523667000, 0.1327610000");
                    values("0.0209772000, 0.0244203000, 0.0329574000, 0.0542788000, 0.1079990000, 0.2441530000, 0.5906280000", \
                        "0.0293623000, 0.0328763000, 0.0415108000, 0.0629552000, 0.1168620000, 0.2530790000, 0.5979100000", \
                        "0.0500301000, 0.0550353000, 0.0652920000, 0.0868512000, 0.1408910000, 0.2774470000, 0.6229690000", \
                        "0.0870226000, 0.0962939000, 0.1150980000, 0.1492970000, 0.2083050000, 0.3448440000, 0.6909420000", \
                        "0.1506500000, 0.1683430000, 0.2038020000, 0.2670360000, 0.3707380000, 0.5352630000, 0.8807710000", \
                        "0.2464050000, 0.2827130000, 0.3535430000, 0.4754560000, 0.6683490000, 0.9637400000, 1.4164300000", \
                        "0.3234100000, 0.4045230000, 0.5583310000, 0.8111970000, 1.1901100000, 1.7431300000, 2.5586900000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012676100, 0.0032136900, 0.0081474400, 0.0206556000, 0.0523667000, 0.1327610000");
                    values("0.1093470000, 0.1414910000, 0.2228830000, 0.4289820000, 0.9511410000, 2.2746500000, 5.6298700000", \
                        "0.1093420000, 0.1414900000, 0.2228850000, 0.4289830000, 0.9511420000, 2.2746500000, 5.6298600000", \
                        "0.1093300000, 0.1414810000, 0.2228900000, 0.4289840000, 0.9511410000, 2.2746500000, 5.6298700000", \
                        "0.1097330000, 0.1409550000, 0.2228620000, 0.4289900000, 0.9511470000, 2.2746600000, 5.6298700000", \
                        "0.1558850000, 0.1777900000, 0.2410550000, 0.4298880000, 0.9511530000, 2.2746600000, 5.6298700000", \
                        "0.2957850000, 0.3286680000, 0.3985370000, 0.5403620000, 0.9723980000, 2.2746800000, 5.6298900000", \
                        "0.6213600000, 0.6734110000, 0.7825470000, 0.9920620000, 1.3754100000, 2.3851500000, 5.6299300000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012676100, 0.0032136900, 0.0081474400, 0.0206556000, 0.0523667000, 0.1327610000");
                    values("0.0145996000, 0.0189494000, 0.0299363000, 0.0578027000, 0.1284500000, 0.3075310000, 0.7616200000", \
                        "0.0147238000, 0.0189175000, 0.0299308000, 0.0577959000, 0.1284410000, 0.3075580000, 0.7615840000", \
                        "0.0225013000, 0.0257901000, 0.0339618000, 0.0585454000, 0.1284380000, 0.3075530000, 0.7615730000", \
                        "0.0432241000, 0.0485098000, 0.0597160000, 0.0814520000, 0.1360360000, 0.3075680000, 0.7616270000", \
                        "0.0901149000, 0.0987707000, 0.1168410000, 0.1512550000, 0.2125330000, 0.3412580000, 0.7616490000", \
                        "0.2034140000, 0.2174810000, 0.2466650000, 0.3019580000, 0.3998490000, 0.5665720000, 0.8835670000", \
                        "0.4935900000, 0.5174520000, 0.5648340000, 0.6524880000, 0.8079200000, 1.0748700000, 1.5225700000");
                }
            }
        }
    }
}
