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
            capacitance : 0.0026586944;
            rise_capacitance : 0.0026594611;
            fall_capacitance : 0.0026579278;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0032640120, -0.0032439240, -0.0032359680, -0.0032287140, -0.0032176260, -0.0032003820, -0.0031760460");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0042325740, 0.0042517080, 0.0042570000, 0.0042592860, 0.0042601320, 0.0042594480, 0.0042584940");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0025833500;
            rise_capacitance : 0.0025949722;
            fall_capacitance : 0.0025717278;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0036584280, -0.0036450900, -0.0036405360, -0.0036385560, -0.0036378540, -0.0036374940, -0.0036373140");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0036149760, 0.0036237420, 0.0036285480, 0.0036316440, 0.0036335160, 0.0036340200, 0.0036345060");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "!(A & B)";
            max_capacitance : 0.1239914757;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0093340440, 0.0107910810, 0.0144355842, 0.0237236706, 0.0478716300, 0.1114331760, 0.2787238800", \
                        "0.0090674820, 0.0105283170, 0.0142386642, 0.0236325906, 0.0478935900, 0.1113755760, 0.2787652800", \
                        "0.0088234560, 0.0102463830, 0.0139386042, 0.0234110106, 0.0478030500, 0.1114403760, 0.2784430800", \
                        "0.0087114240, 0.0100798110, 0.0136821042, 0.0231051906, 0.0475865100, 0.1113917760, 0.2787220800", \
                        "0.0088006500, 0.0101236950, 0.0136291842, 0.0228990906, 0.0473039100, 0.1112135760, 0.2787760800", \
                        "0.0092837700, 0.0105532830, 0.0139515642, 0.0230400306, 0.0471978900, 0.1109885760, 0.2786716800", \
                        "0.0107537220, 0.0119268270, 0.0151494642, 0.0239627106, 0.0477391500, 0.1110983760, 0.2785780800");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("-0.0009708718, -0.0022253378, -0.0056342113, -0.0147438554, -0.0389087248, -0.1024802921, -0.2698285381", \
                        "-0.0011598804, -0.0023876352, -0.0057396481, -0.0147997903, -0.0388852861, -0.1024462822, -0.2698660472", \
                        "-0.0014182344, -0.0026363376, -0.0059437440, -0.0149231281, -0.0389425177, -0.1024640116, -0.2698596020", \
                        "-0.0016166682, -0.0028672416, -0.0061940664, -0.0151269138, -0.0390579984, -0.1025166929, -0.2698845404", \
                        "-0.0016251390, -0.0029282166, -0.0063441090, -0.0153441090, -0.0392371092, -0.1026140956, -0.2699287740", \
                        "-0.0012299328, -0.0026019684, -0.0061490736, -0.0153390402, -0.0393710634, -0.1027404360, -0.2699972541", \
                        "0.0001920402, -0.0013002318, -0.0050767380, -0.0146121928, -0.0390443515, -0.1026933700, -0.2700234697");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0332001000, 0.0404636000, 0.0586682000, 0.1049180000, 0.2250970000, 0.5408570000, 1.3731200000", \
                        "0.0380937000, 0.0453710000, 0.0638107000, 0.1105320000, 0.2311650000, 0.5469190000, 1.3779500000", \
                        "0.0511569000, 0.0582076000, 0.0765004000, 0.1234980000, 0.2447150000, 0.5611260000, 1.3918400000", \
                        "0.0784369000, 0.0879244000, 0.1078150000, 0.1544320000, 0.2759530000, 0.5930660000, 1.4249800000", \
                        "0.1226890000, 0.1377640000, 0.1692300000, 0.2277980000, 0.3490810000, 0.6664980000, 1.4994200000", \
                        "0.1955310000, 0.2192970000, 0.2694330000, 0.3624120000, 0.5195930000, 0.8369150000, 1.6700900000", \
                        "0.3226730000, 0.3582980000, 0.4353250000, 0.5823970000, 0.8322300000, 1.2330200000, 2.0646800000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0244125000, 0.0293230000, 0.0418084000, 0.0739627000, 0.1579710000, 0.3790860000, 0.9621500000", \
                        "0.0283952000, 0.0334035000, 0.0460740000, 0.0784581000, 0.1626930000, 0.3836390000, 0.9656450000", \
                        "0.0377690000, 0.0434319000, 0.0561444000, 0.0887507000, 0.1732600000, 0.3946410000, 0.9762320000", \
                        "0.0500558000, 0.0587183000, 0.0771954000, 0.1129050000, 0.1975410000, 0.4192260000, 1.0017500000", \
                        "0.0618399000, 0.0752554000, 0.1038040000, 0.1581050000, 0.2542060000, 0.4757390000, 1.0586800000", \
                        "0.0635865000, 0.0843044000, 0.1285760000, 0.2127150000, 0.3589520000, 0.6072060000, 1.1894200000", \
                        "0.0306201000, 0.0620758000, 0.1297430000, 0.2596980000, 0.4861630000, 0.8603040000, 1.4929700000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0287140000, 0.0381422000, 0.0630374000, 0.1286290000, 0.3013390000, 0.7560930000, 1.9535200000", \
                        "0.0287145000, 0.0381532000, 0.0630344000, 0.1286240000, 0.3013360000, 0.7561060000, 1.9535300000", \
                        "0.0302419000, 0.0386366000, 0.0630345000, 0.1286310000, 0.3013410000, 0.7561080000, 1.9535300000", \
                        "0.0442853000, 0.0504037000, 0.0691474000, 0.1289000000, 0.3013390000, 0.7561060000, 1.9535400000", \
                        "0.0713135000, 0.0808961000, 0.1016590000, 0.1483620000, 0.3026080000, 0.7561180000, 1.9535300000", \
                        "0.1172120000, 0.1326050000, 0.1644520000, 0.2240790000, 0.3481260000, 0.7578140000, 1.9535600000", \
                        "0.1920250000, 0.2165400000, 0.2685040000, 0.3634430000, 0.5230850000, 0.8533560000, 1.9542500000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0201229000, 0.0263707000, 0.0427890000, 0.0859845000, 0.1996450000, 0.4988560000, 1.2867300000", \
                        "0.0199514000, 0.0262788000, 0.0427742000, 0.0859867000, 0.1996350000, 0.4988710000, 1.2867200000", \
                        "0.0243948000, 0.0292857000, 0.0436944000, 0.0859764000, 0.1996460000, 0.4988730000, 1.2867200000", \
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
                    values("0.0121072320, 0.0134626950, 0.0169802442, 0.0261808506, 0.0502938900, 0.1138811760, 0.2812150800", \
                        "0.0119443500, 0.0133125210, 0.0168738642, 0.0261216306, 0.0503037900, 0.1137551760, 0.2811502800", \
                        "0.0117540000, 0.0131243670, 0.0167026842, 0.0260082306, 0.0502643700, 0.1138397760, 0.2808082800", \
                        "0.0116398980, 0.0129907350, 0.0165415842, 0.0258467706, 0.0501632100, 0.1138523760, 0.2811304800", \
                        "0.0117013500, 0.0130255290, 0.0165223242, 0.0257484906, 0.0500354100, 0.1137875760, 0.2812492800", \
                        "0.0121363380, 0.0134235090, 0.0168418242, 0.0259351506, 0.0500526900, 0.1137209760, 0.2812546800", \
                        "0.0135061740, 0.0147318930, 0.0180188442, 0.0268763706, 0.0506605500, 0.1139711760, 0.2813194800");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("-0.0009073312, -0.0021916949, -0.0056307657, -0.0147623285, -0.0389323288, -0.1025119165, -0.2698659099", \
                        "-0.0010829754, -0.0023360814, -0.0057261917, -0.0148184437, -0.0389182118, -0.1024826688, -0.2699057498", \
                        "-0.0013022514, -0.0025380270, -0.0058848390, -0.0149112202, -0.0389632781, -0.1024997344, -0.2699026873", \
                        "-0.0015061716, -0.0027608544, -0.0061063794, -0.0150809562, -0.0390567283, -0.1025429839, -0.2699228158", \
                        "-0.0016153344, -0.0028992384, -0.0062924976, -0.0152918838, -0.0392159448, -0.1026266391, -0.2699606884", \
                        "-0.0014965002, -0.0028220886, -0.0062907498, -0.0153937602, -0.0393794694, -0.1027528722, -0.2700260462", \
                        "-0.0005860692, -0.0020140389, -0.0056664983, -0.0150170274, -0.0392579028, -0.1027881342, -0.2700792418");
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
                        "0.2324370000, 0.2514900000, 0.2939390000, 0.3777060000, 0.5263390000, 0.8358230000, 1.6498000000", \
                        "0.3802580000, 0.4094180000, 0.4755280000, 0.6085400000, 0.8445810000, 1.2331700000, 2.0457500000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0292161000, 0.0340457000, 0.0464320000, 0.0785257000, 0.1625110000, 0.3835600000, 0.9666220000", \
                        "0.0333076000, 0.0382342000, 0.0507808000, 0.0830521000, 0.1672550000, 0.3881090000, 0.9702170000", \
                        "0.0415574000, 0.0468690000, 0.0596479000, 0.0921704000, 0.1766380000, 0.3981280000, 0.9798920000", \
                        "0.0544576000, 0.0615596000, 0.0775199000, 0.1124380000, 0.1973330000, 0.4191840000, 1.0020700000", \
                        "0.0692837000, 0.0803640000, 0.1042360000, 0.1510520000, 0.2443850000, 0.4670920000, 1.0506900000", \
                        "0.0756004000, 0.0936814000, 0.1321620000, 0.2049890000, 0.3330850000, 0.5761820000, 1.1615000000", \
                        "0.0475614000, 0.0768746000, 0.1391750000, 0.2562600000, 0.4560490000, 0.7875100000, 1.4140300000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0370879000, 0.0462770000, 0.0705941000, 0.1347990000, 0.3039720000, 0.7493150000, 1.9216400000", \
                        "0.0370847000, 0.0462894000, 0.0705961000, 0.1347980000, 0.3039700000, 0.7493160000, 1.9216200000", \
                        "0.0371955000, 0.0461791000, 0.0705994000, 0.1348030000, 0.3039720000, 0.7493110000, 1.9216400000", \
                        "0.0471240000, 0.0541622000, 0.0745230000, 0.1348500000, 0.3039770000, 0.7493120000, 1.9216200000", \
                        "0.0750050000, 0.0839929000, 0.1039450000, 0.1516930000, 0.3049950000, 0.7493290000, 1.9216400000", \
                        "0.1231480000, 0.1372620000, 0.1672360000, 0.2251210000, 0.3485130000, 0.7510860000, 1.9216600000", \
                        "0.2008660000, 0.2241270000, 0.2734980000, 0.3649620000, 0.5212710000, 0.8462410000, 1.9226400000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0201521000, 0.0263693000, 0.0427953000, 0.0859876000, 0.1996450000, 0.4988680000, 1.2867200000", \
                        "0.0202011000, 0.0264012000, 0.0427984000, 0.0859782000, 0.1996410000, 0.4988520000, 1.2866900000", \
                        "0.0222305000, 0.0278625000, 0.0433294000, 0.0859830000, 0.1996490000, 0.4988480000, 1.2867300000", \
                        "0.0311594000, 0.0367389000, 0.0508601000, 0.0890851000, 0.1996660000, 0.4988560000, 1.2867200000", \
                        "0.0506331000, 0.0574521000, 0.0733477000, 0.1103810000, 0.2083670000, 0.4988880000, 1.2867100000", \
                        "0.0881288000, 0.0975998000, 0.1189080000, 0.1635340000, 0.2603590000, 0.5176660000, 1.2867500000", \
                        "0.1586770000, 0.1721820000, 0.2029290000, 0.2653290000, 0.3848770000, 0.6364290000, 1.3218400000");
                }
            }
        }
    }
}
