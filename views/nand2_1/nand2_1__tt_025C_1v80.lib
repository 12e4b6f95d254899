/* nand2_1 at tt_025C_1v80: written by tcl/char.tcl from ngspice runs on nand2_1.rc.spice (nand2_1); do not edit. */
library ("dulab_nand2_1__tt_025C_1v80") {
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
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
            value : 0.0000207833;
            when : "!A&!B";
        }
        leakage_power () {
            value : 0.0002078334;
            when : "!A&B";
        }
        leakage_power () {
            value : 0.0001654677;
            when : "A&!B";
        }
        leakage_power () {
            value : 0.0000167866;
            when : "A&B";
        }
        area : 3.7536000000;
        cell_leakage_power : 0.0001027178;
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
            capacitance : 0.0026589833;
            rise_capacitance : 0.0026593611;
            fall_capacitance : 0.0026586056;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0026857980, -0.0026709120, -0.0026595900, -0.0026438940, -0.0026217000, -0.0025934580, -0.0025602120");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0036266940, 0.0036355320, 0.0036389880, 0.0036390780, 0.0036371880, 0.0036353880, 0.0036339480");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0025825611;
            rise_capacitance : 0.0025949444;
            fall_capacitance : 0.0025701778;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0030197880, -0.0030082680, -0.0030036600, -0.0030018780, -0.0030013920, -0.0030010500, -0.0030009240");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0029817720, 0.0029892060, 0.0029945520, 0.0029968740, 0.0029971080, 0.0029974320, 0.0029979360");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "!(A & B)";
            max_capacitance : 0.1666360000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0105678540, 0.0120253410, 0.0156817242, 0.0249914106, 0.0492151500, 0.1128353760, 0.2802484800", \
                        "0.0102953160, 0.0117585810, 0.0154709442, 0.0248781906, 0.0491800500, 0.1128407760, 0.2802880800", \
                        "0.0100502460, 0.0114744150, 0.0151676442, 0.0246441906, 0.0490583700, 0.1127939760, 0.2802862800", \
                        "0.0099352980, 0.0113055210, 0.0149084442, 0.0243335106, 0.0488250900, 0.1126769760, 0.2802412800", \
                        "0.0100231920, 0.0113462370, 0.0148515642, 0.0241252506, 0.0485340300, 0.1124627760, 0.2801368800", \
                        "0.0105053400, 0.0117750690, 0.0151732242, 0.0242611506, 0.0484260300, 0.1122269760, 0.2799604800", \
                        "0.0119761020, 0.0131490990, 0.0163716642, 0.0251845506, 0.0489588300, 0.1123313760, 0.2798380800");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("-0.0021833496, -0.0034432074, -0.0068524668, -0.0159704856, -0.0400925322, -0.1036672722, -0.2711117340", \
                        "-0.0023826474, -0.0036113094, -0.0069646554, -0.0160250616, -0.0401114916, -0.1036698696, -0.2710933254", \
                        "-0.0026415540, -0.0038606580, -0.0071679996, -0.0161476578, -0.0401679882, -0.1036914966, -0.2710962144", \
                        "-0.0028411020, -0.0040924170, -0.0074191698, -0.0163516842, -0.0402830982, -0.1037426346, -0.2711146644", \
                        "-0.0028495260, -0.0041527350, -0.0075688938, -0.0165690666, -0.0404621838, -0.1038396042, -0.2711563002", \
                        "-0.0024549426, -0.0038271438, -0.0073742580, -0.0165640680, -0.0405964494, -0.1039662684, -0.2712240216", \
                        "-0.0010337166, -0.0025261308, -0.0063027486, -0.0158383476, -0.0402703362, -0.1039193226, -0.2712502656");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0332379000, 0.0405180000, 0.0587565000, 0.1051090000, 0.2255900000, 0.5418920000, 1.3742300000", \
                        "0.0381128000, 0.0453986000, 0.0638552000, 0.1106260000, 0.2314460000, 0.5479300000, 1.3804000000", \
                        "0.0511605000, 0.0582161000, 0.0765178000, 0.1235410000, 0.2448440000, 0.5616660000, 1.3943200000", \
                        "0.0784420000, 0.0879321000, 0.1078170000, 0.1544480000, 0.2760090000, 0.5933160000, 1.4262900000", \
                        "0.1227070000, 0.1377740000, 0.1692420000, 0.2278050000, 0.3491050000, 0.6666140000, 1.5000200000", \
                        "0.1955500000, 0.2193130000, 0.2694530000, 0.3624320000, 0.5196050000, 0.8369650000, 1.6703700000", \
                        "0.3227000000, 0.3583200000, 0.4353570000, 0.5824240000, 0.8322590000, 1.2330400000, 2.0648100000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0244486000, 0.0293706000, 0.0418855000, 0.0741258000, 0.1583960000, 0.3799310000, 0.9630270000", \
                        "0.0284121000, 0.0334202000, 0.0461074000, 0.0785291000, 0.1629130000, 0.3845020000, 0.9676570000", \
                        "0.0377815000, 0.0434412000, 0.0561581000, 0.0887809000, 0.1733550000, 0.3950480000, 0.9782660000", \
                        "0.0500692000, 0.0587297000, 0.0772035000, 0.1129170000, 0.1975830000, 0.4194010000, 1.0027000000", \
                        "0.0618555000, 0.0752676000, 0.1038170000, 0.1581230000, 0.2542220000, 0.4758180000, 1.0590900000", \
                        "0.0636238000, 0.0843414000, 0.1285990000, 0.2127380000, 0.3589780000, 0.6072360000, 1.1896000000", \
                        "0.0306922000, 0.0621290000, 0.1297950000, 0.2597440000, 0.4862080000, 0.8603480000, 1.4930400000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0287009000, 0.0381331000, 0.0630276000, 0.1286110000, 0.3013180000, 0.7560690000, 1.9534800000", \
                        "0.0286934000, 0.0381341000, 0.0630257000, 0.1286110000, 0.3013170000, 0.7560690000, 1.9534800000", \
                        "0.0301917000, 0.0386111000, 0.0630207000, 0.1286110000, 0.3013180000, 0.7560690000, 1.9534800000", \
                        "0.0442206000, 0.0503535000, 0.0691185000, 0.1288810000, 0.3013170000, 0.7560690000, 1.9534800000", \
                        "0.0712348000, 0.0808086000, 0.1015590000, 0.1482920000, 0.3025570000, 0.7560690000, 1.9534800000", \
                        "0.1170700000, 0.1324820000, 0.1643170000, 0.2239570000, 0.3480300000, 0.7577280000, 1.9534800000", \
                        "0.1918040000, 0.2163490000, 0.2683490000, 0.3632470000, 0.5228460000, 0.8531870000, 1.9540900000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0200827000, 0.0263344000, 0.0427635000, 0.0859573000, 0.1996070000, 0.4988050000, 1.2866000000", \
                        "0.0199187000, 0.0262599000, 0.0427553000, 0.0859570000, 0.1996070000, 0.4988050000, 1.2866000000", \
                        "0.0243415000, 0.0292388000, 0.0436414000, 0.0859454000, 0.1996070000, 0.4988050000, 1.2866000000", \
                        "0.0369448000, 0.0430429000, 0.0568940000, 0.0912311000, 0.1996020000, 0.4988050000, 1.2866000000", \
                        "0.0601131000, 0.0686415000, 0.0871373000, 0.1250090000, 0.2139260000, 0.4988050000, 1.2866000000", \
                        "0.1006100000, 0.1137220000, 0.1413780000, 0.1942930000, 0.2935550000, 0.5288310000, 1.2866000000", \
                        "0.1716570000, 0.1918470000, 0.2346490000, 0.3152870000, 0.4563070000, 0.7101040000, 1.3413100000");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0132732360, 0.0146336490, 0.0181738242, 0.0274131306, 0.0516167100, 0.1152509760, 0.2826964800", \
                        "0.0131049360, 0.0144807930, 0.0180535842, 0.0273342906, 0.0515717100, 0.1152239760, 0.2826910800", \
                        "0.0129187080, 0.0142937550, 0.0178811442, 0.0272073906, 0.0514988100, 0.1151861760, 0.2826784800", \
                        "0.0128125080, 0.0141670710, 0.0177250842, 0.0270428706, 0.0513798300, 0.1151231760, 0.2826514800", \
                        "0.0128864160, 0.0142115310, 0.0177121242, 0.0269471106, 0.0512451900, 0.1150241760, 0.2826010800", \
                        "0.0133331760, 0.0146205270, 0.0180397242, 0.0271344906, 0.0512624700, 0.1149449760, 0.2825344800", \
                        "0.0147110940, 0.0159364890, 0.0192235842, 0.0280812906, 0.0518645700, 0.1151915760, 0.2825704800");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("-0.0021369870, -0.0034194006, -0.0068547438, -0.0159908112, -0.0401214726, -0.1036997658, -0.2711447676", \
                        "-0.0022929930, -0.0035475246, -0.0069381540, -0.0160307244, -0.0401345100, -0.1037003166, -0.2711267892", \
                        "-0.0025138530, -0.0037522476, -0.0070983504, -0.0161254782, -0.0401776200, -0.1037164158, -0.2711275596", \
                        "-0.0027195660, -0.0039748050, -0.0073198494, -0.0162946476, -0.0402705918, -0.1037573460, -0.2711418030", \
                        "-0.0028288800, -0.0041125590, -0.0075064698, -0.0165061890, -0.0404297712, -0.1038408714, -0.2711771946", \
                        "-0.0027108720, -0.0040359150, -0.0075047598, -0.0166076514, -0.0405936828, -0.1039670946, -0.2712413790", \
                        "-0.0018005778, -0.0032280912, -0.0068809626, -0.0162321066, -0.0404721756, -0.1040027508, -0.2712946122");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0421792000, 0.0490230000, 0.0665631000, 0.1117780000, 0.2296000000, 0.5389420000, 1.3528500000", \
                        "0.0474729000, 0.0543819000, 0.0720608000, 0.1174590000, 0.2354220000, 0.5448380000, 1.3588200000", \
                        "0.0606674000, 0.0675637000, 0.0852913000, 0.1308710000, 0.2490670000, 0.5586400000, 1.3727200000", \
                        "0.0915952000, 0.0992861000, 0.1169840000, 0.1624530000, 0.2807990000, 0.5905970000, 1.4048300000", \
                        "0.1450570000, 0.1570660000, 0.1837210000, 0.2367040000, 0.3547000000, 0.6645350000, 1.4789300000", \
                        "0.2325250000, 0.2515650000, 0.2939890000, 0.3777470000, 0.5263580000, 0.8358770000, 1.6500700000", \
                        "0.3803830000, 0.4095370000, 0.4756090000, 0.6085890000, 0.8446170000, 1.2331900000, 2.0458800000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0292326000, 0.0340724000, 0.0464840000, 0.0786448000, 0.1628740000, 0.3843910000, 0.9675050000", \
                        "0.0333053000, 0.0382354000, 0.0507906000, 0.0830908000, 0.1674040000, 0.3889620000, 0.9721210000", \
                        "0.0415514000, 0.0468632000, 0.0596418000, 0.0921687000, 0.1766550000, 0.3983020000, 0.9815110000", \
                        "0.0544703000, 0.0615680000, 0.0775208000, 0.1124330000, 0.1973370000, 0.4192270000, 1.0025500000", \
                        "0.0692970000, 0.0803793000, 0.1042510000, 0.1510630000, 0.2443770000, 0.4671030000, 1.0508200000", \
                        "0.0756327000, 0.0937154000, 0.1321970000, 0.2050150000, 0.3331030000, 0.5761730000, 1.1615400000", \
                        "0.0475967000, 0.0769246000, 0.1392380000, 0.2563380000, 0.4561160000, 0.7875470000, 1.4140300000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0370594000, 0.0462677000, 0.0705843000, 0.1347970000, 0.3039620000, 0.7492900000, 1.9215800000", \
                        "0.0370530000, 0.0462657000, 0.0705835000, 0.1347960000, 0.3039630000, 0.7492900000, 1.9215800000", \
                        "0.0371654000, 0.0461541000, 0.0705768000, 0.1347970000, 0.3039630000, 0.7492900000, 1.9215800000", \
                        "0.0470769000, 0.0541047000, 0.0744789000, 0.1348370000, 0.3039630000, 0.7492900000, 1.9215800000", \
                        "0.0749310000, 0.0838991000, 0.1038530000, 0.1516380000, 0.3049620000, 0.7492900000, 1.9215800000", \
                        "0.1230420000, 0.1371300000, 0.1671150000, 0.2249950000, 0.3484200000, 0.7510030000, 1.9215800000", \
                        "0.2006690000, 0.2239360000, 0.2733350000, 0.3647600000, 0.5210450000, 0.8460780000, 1.9224800000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013165500, 0.0034665900, 0.0091278700, 0.0240345000, 0.0632852000, 0.1666360000");
                    values("0.0201256000, 0.0263573000, 0.0427674000, 0.0859573000, 0.1996060000, 0.4988030000, 1.2866000000", \
                        "0.0201657000, 0.0263743000, 0.0427701000, 0.0859580000, 0.1996060000, 0.4988030000, 1.2866000000", \
                        "0.0221811000, 0.0278054000, 0.0432933000, 0.0859630000, 0.1996060000, 0.4988020000, 1.2866000000", \
                        "0.0310782000, 0.0366606000, 0.0507901000, 0.0890313000, 0.1996150000, 0.4988030000, 1.2866000000", \
                        "0.0505560000, 0.0573451000, 0.0732345000, 0.1102700000, 0.2082580000, 0.4988060000, 1.2866000000", \
                        "0.0880305000, 0.0974947000, 0.1187790000, 0.1633640000, 0.2601570000, 0.5174700000, 1.2866000000", \
                        "0.1584330000, 0.1719540000, 0.2026950000, 0.2650700000, 0.3845520000, 0.6360990000, 1.3215100000");
                }
            }
        }
    }
}
