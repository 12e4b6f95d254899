/* nand2_1 at tt_025C_1v80: written by tcl/char.tcl from ngspice runs on nand2_1.rc.spice (nand2_1); do not edit. */
library ("dulab_nand2_1__tt_025C_1v80") {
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
    cell ("nand2_1") {
        leakage_power () {
            value : 1.761475e-05;
            when : "!A&!B";
        }
        leakage_power () {
            value : 2.048859e-04;
            when : "!A&B";
        }
        leakage_power () {
            value : 1.571196e-04;
            when : "A&!B";
        }
        leakage_power () {
            value : 5.413593e-03;
            when : "A&B";
        }
        area : 3.7536000000;
        cell_footprint : "dulab__nand2";
        cell_leakage_power : 1.448303e-03;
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
            capacitance : 0.0026587000;
            rise_capacitance : 0.0026594611;
            fall_capacitance : 0.0026579389;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0026530740, -0.0026269020, -0.0026154000, -0.0026058960, -0.0025941780, -0.0025764480, -0.0025517520");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0035996580, 0.0036229680, 0.0036304200, 0.0036333900, 0.0036344160, 0.0036338580, 0.0036329040");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0025833528;
            rise_capacitance : 0.0025949778;
            fall_capacitance : 0.0025717278;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0030423960, -0.0030170700, -0.0030081420, -0.0030043620, -0.0030029040, -0.0030022560, -0.0030018780");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0029713860, 0.0029835360, 0.0029908080, 0.0029945700, 0.0029965140, 0.0029972880, 0.0029975760");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "!(A & B)";
            max_capacitance : 0.1239909243;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0105506640, 0.0120057930, 0.0156502242, 0.0249343506, 0.0490828500, 0.1126427760, 0.2800126800", \
                        "0.0102861720, 0.0117475290, 0.0154567242, 0.0248502906, 0.0491087700, 0.1125995760, 0.2799820800", \
                        "0.0100448460, 0.0114684930, 0.0151599042, 0.0246314106, 0.0490227300, 0.1126607760, 0.2796922800", \
                        "0.0099332820, 0.0113024250, 0.0149046642, 0.0243273906, 0.0488085300, 0.1126139760, 0.2799424800", \
                        "0.0100241460, 0.0113471910, 0.0148519242, 0.0241223706, 0.0485264700, 0.1124339760, 0.2799982800", \
                        "0.0105074820, 0.0117769770, 0.0151752042, 0.0242633106, 0.0484213500, 0.1122107760, 0.2798938800", \
                        "0.0119775240, 0.0131505930, 0.0163732842, 0.0251863506, 0.0489629700, 0.1123223760, 0.2798020800");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("-0.0022022028, -0.0034628526, -0.0068803830, -0.0160134192, -0.0402343218, -0.1038171888, -0.2711893338", \
                        "-0.0023892570, -0.0036182628, -0.0069728994, -0.0160389486, -0.0401417370, -0.1037568114, -0.2712088404", \
                        "-0.0026460540, -0.0038645100, -0.0071732034, -0.0161540784, -0.0401777460, -0.1037105226, -0.2711492172", \
                        "-0.0028426500, -0.0040947750, -0.0074217798, -0.0163539324, -0.0402870276, -0.1037493990, -0.2711222550", \
                        "-0.0028505520, -0.0041539950, -0.0075702618, -0.0165703392, -0.0404643456, -0.1038420900, -0.2711581200", \
                        "-0.0024553116, -0.0038276406, -0.0073746396, -0.0165647898, -0.0405969732, -0.1039670280, -0.2712238632", \
                        "-0.0010331586, -0.0025255602, -0.0063018810, -0.0158375952, -0.0402697458, -0.1039188474, -0.2712489642");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0332004000, 0.0404640000, 0.0586688000, 0.1049180000, 0.2250970000, 0.5408570000, 1.3731400000", \
                        "0.0380937000, 0.0453710000, 0.0638107000, 0.1105320000, 0.2311650000, 0.5469200000, 1.3779600000", \
                        "0.0511569000, 0.0582076000, 0.0765004000, 0.1234980000, 0.2447150000, 0.5611260000, 1.3918500000", \
                        "0.0784369000, 0.0879244000, 0.1078150000, 0.1544320000, 0.2759530000, 0.5930660000, 1.4249900000", \
                        "0.1226890000, 0.1377640000, 0.1692300000, 0.2277980000, 0.3490810000, 0.6664980000, 1.4994300000", \
                        "0.1955310000, 0.2192970000, 0.2694330000, 0.3624120000, 0.5195930000, 0.8369160000, 1.6701000000", \
                        "0.3226730000, 0.3582980000, 0.4353250000, 0.5823970000, 0.8322300000, 1.2330200000, 2.0646800000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0244119000, 0.0293226000, 0.0418084000, 0.0739627000, 0.1579700000, 0.3790860000, 0.9621500000", \
                        "0.0283953000, 0.0334033000, 0.0460740000, 0.0784581000, 0.1626930000, 0.3836390000, 0.9656450000", \
                        "0.0377689000, 0.0434319000, 0.0561444000, 0.0887507000, 0.1732600000, 0.3946410000, 0.9762340000", \
                        "0.0500558000, 0.0587183000, 0.0771954000, 0.1129050000, 0.1975410000, 0.4192260000, 1.0017500000", \
                        "0.0618399000, 0.0752554000, 0.1038040000, 0.1581050000, 0.2542060000, 0.4757390000, 1.0586800000", \
                        "0.0635865000, 0.0843044000, 0.1285760000, 0.2127150000, 0.3589520000, 0.6072060000, 1.1894200000", \
                        "0.0306201000, 0.0620758000, 0.1297430000, 0.2596980000, 0.4861630000, 0.8603040000, 1.4929700000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0287140000, 0.0381422000, 0.0630374000, 0.1286290000, 0.3013390000, 0.7560940000, 1.9535400000", \
                        "0.0287145000, 0.0381532000, 0.0630344000, 0.1286240000, 0.3013360000, 0.7561070000, 1.9535400000", \
                        "0.0302419000, 0.0386366000, 0.0630345000, 0.1286310000, 0.3013410000, 0.7561080000, 1.9535400000", \
                        "0.0442853000, 0.0504037000, 0.0691474000, 0.1289000000, 0.3013390000, 0.7561060000, 1.9535500000", \
                        "0.0713135000, 0.0808962000, 0.1016590000, 0.1483620000, 0.3026080000, 0.7561180000, 1.9535400000", \
                        "0.1172120000, 0.1326050000, 0.1644520000, 0.2240790000, 0.3481260000, 0.7578140000, 1.9535700000", \
                        "0.1920250000, 0.2165400000, 0.2685040000, 0.3634430000, 0.5230850000, 0.8533560000, 1.9542600000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0201229000, 0.0263707000, 0.0427890000, 0.0859845000, 0.1996450000, 0.4988560000, 1.2867300000", \
                        "0.0199514000, 0.0262788000, 0.0427742000, 0.0859867000, 0.1996350000, 0.4988710000, 1.2867200000", \
                        "0.0243965000, 0.0292857000, 0.0436944000, 0.0859764000, 0.1996460000, 0.4988730000, 1.2867200000", \
                        "0.0370335000, 0.0431138000, 0.0569692000, 0.0912849000, 0.1996490000, 0.4988550000, 1.2867200000", \
                        "0.0601693000, 0.0687240000, 0.0872248000, 0.1251090000, 0.2140250000, 0.4988840000, 1.2867400000", \
                        "0.1006800000, 0.1138050000, 0.1414720000, 0.1944080000, 0.2937360000, 0.5289870000, 1.2867300000", \
                        "0.1718260000, 0.1919970000, 0.2348020000, 0.3154210000, 0.4564940000, 0.7104340000, 1.3416500000");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0133125840, 0.0146661750, 0.0181846242, 0.0273816306, 0.0515025900, 0.1150943760, 0.2825182800", \
                        "0.0131524200, 0.0145211850, 0.0180811242, 0.0273292506, 0.0515083500, 0.1149701760, 0.2823634800", \
                        "0.0129647160, 0.0143352270, 0.0179131842, 0.0272176506, 0.0514741500, 0.1150511760, 0.2820520800", \
                        "0.0128511720, 0.0142022970, 0.0177533442, 0.0270576306, 0.0513746100, 0.1150637760, 0.2823436800", \
                        "0.0129136860, 0.0142378830, 0.0177335442, 0.0269607906, 0.0512469900, 0.1149989760, 0.2824606800", \
                        "0.0133489080, 0.0146360250, 0.0180541242, 0.0271476306, 0.0512653500, 0.1149341760, 0.2824660800", \
                        "0.0147188520, 0.0159444090, 0.0192315042, 0.0280888506, 0.0518732100, 0.1151843760, 0.2825326800");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("-0.0021521610, -0.0034361082, -0.0068786172, -0.0160273188, -0.0402579882, -0.1038468096, -0.2712134754", \
                        "-0.0023000958, -0.0035550936, -0.0069471684, -0.0160452954, -0.0401630238, -0.1037800746, -0.2712318624", \
                        "-0.0025175754, -0.0037557864, -0.0071028270, -0.0161316756, -0.0401877900, -0.1037331144, -0.2711753928", \
                        "-0.0027207000, -0.0039767130, -0.0073219716, -0.0162981414, -0.0402746112, -0.1037636046, -0.2711491560", \
                        "-0.0028290600, -0.0041129190, -0.0075087738, -0.0165080772, -0.0404311338, -0.1038436272, -0.2711797866", \
                        "-0.0027125820, -0.0040360230, -0.0075054258, -0.0166086054, -0.0405947628, -0.1039675644, -0.2712417318", \
                        "-0.0018013590, -0.0032273568, -0.0068799006, -0.0162317160, -0.0404718588, -0.1040026284, -0.2712939264");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0421178000, 0.0489499000, 0.0664576000, 0.1115650000, 0.2291160000, 0.5380240000, 1.3519900000", \
                        "0.0474383000, 0.0543411000, 0.0720060000, 0.1173330000, 0.2351120000, 0.5437580000, 1.3562800000", \
                        "0.0606441000, 0.0675431000, 0.0852658000, 0.1308050000, 0.2489180000, 0.5580730000, 1.3701500000", \
                        "0.0915759000, 0.0992665000, 0.1169640000, 0.1624160000, 0.2807300000, 0.5903390000, 1.4035000000", \
                        "0.1449910000, 0.1570140000, 0.1836850000, 0.2366840000, 0.3546630000, 0.6644120000, 1.4783300000", \
                        "0.2324370000, 0.2514900000, 0.2939390000, 0.3777060000, 0.5263390000, 0.8358240000, 1.6498000000", \
                        "0.3802580000, 0.4094180000, 0.4755280000, 0.6085400000, 0.8445810000, 1.2331700000, 2.0457500000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0292166000, 0.0340457000, 0.0464320000, 0.0785249000, 0.1625110000, 0.3835600000, 0.9666210000", \
                        "0.0333071000, 0.0382348000, 0.0507815000, 0.0830521000, 0.1672550000, 0.3881090000, 0.9702170000", \
                        "0.0415576000, 0.0468693000, 0.0596483000, 0.0921705000, 0.1766380000, 0.3981280000, 0.9798920000", \
                        "0.0544572000, 0.0615594000, 0.0775199000, 0.1124380000, 0.1973330000, 0.4191840000, 1.0020700000", \
                        "0.0692837000, 0.0803640000, 0.1042360000, 0.1510520000, 0.2443850000, 0.4670920000, 1.0506900000", \
                        "0.0755993000, 0.0936805000, 0.1321610000, 0.2049890000, 0.3330850000, 0.5761820000, 1.1615000000", \
                        "0.0475610000, 0.0768743000, 0.1391740000, 0.2562600000, 0.4560490000, 0.7875100000, 1.4140300000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0370879000, 0.0462770000, 0.0705941000, 0.1347990000, 0.3039720000, 0.7493150000, 1.9216400000", \
                        "0.0370847000, 0.0462894000, 0.0705961000, 0.1347980000, 0.3039700000, 0.7493160000, 1.9216200000", \
                        "0.0371955000, 0.0461791000, 0.0705994000, 0.1348030000, 0.3039720000, 0.7493110000, 1.9216400000", \
                        "0.0471240000, 0.0541622000, 0.0745230000, 0.1348500000, 0.3039770000, 0.7493120000, 1.9216200000", \
                        "0.0750050000, 0.0839929000, 0.1039450000, 0.1516940000, 0.3049950000, 0.7493290000, 1.9216400000", \
                        "0.1231480000, 0.1372620000, 0.1672360000, 0.2251210000, 0.3485130000, 0.7510860000, 1.9216600000", \
                        "0.2008660000, 0.2241270000, 0.2734980000, 0.3649620000, 0.5212710000, 0.8462410000, 1.9226400000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0201522000, 0.0263693000, 0.0427953000, 0.0859876000, 0.1996450000, 0.4988680000, 1.2867200000", \
                        "0.0202012000, 0.0264012000, 0.0427984000, 0.0859782000, 0.1996410000, 0.4988520000, 1.2866900000", \
                        "0.0222304000, 0.0278624000, 0.0433294000, 0.0859830000, 0.1996490000, 0.4988480000, 1.2867300000", \
                        "0.0311596000, 0.0367390000, 0.0508601000, 0.0890851000, 0.1996660000, 0.4988560000, 1.2867200000", \
                        "0.0506331000, 0.0574521000, 0.0733477000, 0.1103810000, 0.2083670000, 0.4988880000, 1.2867100000", \
                        "0.0881298000, 0.0976006000, 0.1189080000, 0.1635340000, 0.2603590000, 0.5176660000, 1.2867500000", \
                        "0.1586780000, 0.1721820000, 0.2029290000, 0.2653290000, 0.3848770000, 0.6364290000, 1.3218400000");
                }
            }
        }
    }
}
