/* aoi21_1 at tt_025C_1v80: written by tcl/char.tcl from ngspice runs on aoi21_1.rc.spice (aoi21_1); do not edit. */
library ("dulab_aoi21_1__tt_025C_1v80") {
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
    cell ("aoi21_1") {
        leakage_power () {
            value : 2.211829e-04;
            when : "!A1&!A2&!B1";
        }
        leakage_power () {
            value : 2.707796e-03;
            when : "!A1&!A2&B1";
        }
        leakage_power () {
            value : 3.607003e-04;
            when : "!A1&A2&!B1";
        }
        leakage_power () {
            value : 2.707796e-03;
            when : "!A1&A2&B1";
        }
        leakage_power () {
            value : 4.084100e-04;
            when : "A1&!A2&!B1";
        }
        leakage_power () {
            value : 2.707796e-03;
            when : "A1&!A2&B1";
        }
        leakage_power () {
            value : 2.179756e-04;
            when : "A1&A2&!B1";
        }
        leakage_power () {
            value : 2.701989e-03;
            when : "A1&A2&B1";
        }
        area : 6.2560000000;
        cell_footprint : "dulab__aoi21";
        cell_leakage_power : 1.504206e-03;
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
            capacitance : 0.0024778722;
            rise_capacitance : 0.0024895444;
            fall_capacitance : 0.0024662000;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0028553580, -0.0028325520, -0.0028251360, -0.0028220040, -0.0028209060, -0.0028204200, -0.0028200780");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0027946080, 0.0028034640, 0.0028100880, 0.0028133640, 0.0028150200, 0.0028156680, 0.0028161180");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("A2") {
            direction : "input";
            capacitance : 0.0025997361;
            rise_capacitance : 0.0026006444;
            fall_capacitance : 0.0025988278;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0023900940, -0.0023663160, -0.0023565960, -0.0023480280, -0.0023362200, -0.0023178600, -0.0022924260");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0033926220, 0.0034110180, 0.0034176600, 0.0034201080, 0.0034206480, 0.0034199460, 0.0034186500");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("B1") {
            direction : "input";
            capacitance : 0.0027407167;
            rise_capacitance : 0.0027406167;
            fall_capacitance : 0.0027408167;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0000806544, -0.0000810754, -0.0000812250, -0.0000812842, -0.0000813103, -0.0000813204, -0.0000813213");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0000808348, 0.0000814412, 0.0000811778, 0.0000812210, 0.0000813101, 0.0000812851, 0.0000812840");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "!((A1 & A2) | B1)";
            max_capacitance : 0.0603305749;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                related_pin : "A1";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0185866200, 0.0196596882, 0.0221164164, 0.0277344270, 0.0406166220, 0.0701863200, 0.1381267260", \
                        "0.0184818600, 0.0195651882, 0.0220393764, 0.0276879870, 0.0406045620, 0.0701775000, 0.1380277260", \
                        "0.0183652200, 0.0194494482, 0.0219326364, 0.0276062670, 0.0405642420, 0.0702057600, 0.1381879260", \
                        "0.0182844000, 0.0193616082, 0.0218343564, 0.0275031270, 0.0404798220, 0.0701726400, 0.1382491260", \
                        "0.0182584800, 0.0193295682, 0.0217891764, 0.0274341870, 0.0403855020, 0.0700880400, 0.1382077260", \
                        "0.0183184200, 0.0193810482, 0.0218249964, 0.0274439070, 0.0403529220, 0.0700102800, 0.1381303260", \
                        "0.0188071200, 0.0198371682, 0.0222226164, 0.0277536870, 0.0405566820, 0.0700959600, 0.1381141260");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("-0.0023464656, -0.0033998382, -0.0058276044, -0.0114147288, -0.0242896338, -0.0538523010, -0.1217998584", \
                        "-0.0024273990, -0.0034785414, -0.0058994280, -0.0114760872, -0.0243119250, -0.0538466022, -0.1218358872", \
                        "-0.0025545942, -0.0035978436, -0.0060065856, -0.0115662600, -0.0243863406, -0.0539076618, -0.1218421818", \
                        "-0.0027258300, -0.0037587618, -0.0061494696, -0.0116818830, -0.0244690488, -0.0539639352, -0.1218806910", \
                        "-0.0028887480, -0.0039238578, -0.0063107136, -0.0118237770, -0.0245760480, -0.0540332100, -0.1219206672", \
                        "-0.0029031480, -0.0039502458, -0.0063602496, -0.0119034090, -0.0246678660, -0.0541064520, -0.1219635900", \
                        "-0.0023719608, -0.0034532568, -0.0059262480, -0.0115740036, -0.0244720746, -0.0540208926, -0.1219315176");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.1015370000, 0.1129330000, 0.1387430000, 0.1972510000, 0.3306400000, 0.6359560000, 1.3377000000", \
                        "0.1065490000, 0.1180290000, 0.1440140000, 0.2027790000, 0.3364450000, 0.6420930000, 1.3436800000", \
                        "0.1189660000, 0.1304620000, 0.1565270000, 0.2155270000, 0.3495640000, 0.6556670000, 1.3577500000", \
                        "0.1464740000, 0.1579080000, 0.1838790000, 0.2428550000, 0.3771100000, 0.6837100000, 1.3865300000", \
                        "0.2034700000, 0.2163130000, 0.2440410000, 0.3030780000, 0.4372050000, 0.7439950000, 1.4472800000", \
                        "0.3039610000, 0.3213590000, 0.3577420000, 0.4306760000, 0.5740660000, 0.8811870000, 1.5848500000", \
                        "0.4718160000, 0.4984610000, 0.5533900000, 0.6584580000, 0.8482830000, 1.1945400000, 1.9012500000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0372676000, 0.0416830000, 0.0513301000, 0.0722786000, 0.1184690000, 0.2224800000, 0.4603810000", \
                        "0.0415640000, 0.0459817000, 0.0556360000, 0.0766171000, 0.1228730000, 0.2269670000, 0.4644240000", \
                        "0.0507412000, 0.0550817000, 0.0646857000, 0.0856953000, 0.1320280000, 0.2363430000, 0.4743700000", \
                        "0.0683025000, 0.0734294000, 0.0841981000, 0.1061860000, 0.1526600000, 0.2571610000, 0.4954280000", \
                        "0.0933880000, 0.1006910000, 0.1156290000, 0.1443260000, 0.1981670000, 0.3047620000, 0.5435180000", \
                        "0.1179790000, 0.1293810000, 0.1526140000, 0.1965500000, 0.2736060000, 0.4056690000, 0.6532530000", \
                        "0.1188920000, 0.1370140000, 0.1741330000, 0.2442490000, 0.3658380000, 0.5629310000, 0.8802250000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0830554000, 0.0982184000, 0.1330450000, 0.2129780000, 0.3964990000, 0.8181360000, 1.7875700000", \
                        "0.0830627000, 0.0982204000, 0.1330470000, 0.2129770000, 0.3964990000, 0.8181350000, 1.7875700000", \
                        "0.0830800000, 0.0982384000, 0.1330580000, 0.2129800000, 0.3965050000, 0.8181400000, 1.7875700000", \
                        "0.0836671000, 0.0985590000, 0.1331510000, 0.2129940000, 0.3965150000, 0.8181380000, 1.7875800000", \
                        "0.0976714000, 0.1107660000, 0.1419330000, 0.2167140000, 0.3965180000, 0.8181400000, 1.7875800000", \
                        "0.1388300000, 0.1530980000, 0.1845960000, 0.2533930000, 0.4149940000, 0.8194310000, 1.7875900000", \
                        "0.2243050000, 0.2422110000, 0.2801390000, 0.3575370000, 0.5169450000, 0.8759020000, 1.7935200000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0311650000, 0.0361387000, 0.0475240000, 0.0736139000, 0.1338300000, 0.2730030000, 0.5937150000", \
                        "0.0309642000, 0.0359916000, 0.0474384000, 0.0735791000, 0.1338340000, 0.2730020000, 0.5937040000", \
                        "0.0314005000, 0.0362107000, 0.0473912000, 0.0734445000, 0.1338270000, 0.2730050000, 0.5937170000", \
                        "0.0384015000, 0.0428731000, 0.0528337000, 0.0765229000, 0.1344080000, 0.2730090000, 0.5937200000", \
                        "0.0569343000, 0.0620968000, 0.0732263000, 0.0967465000, 0.1480190000, 0.2766890000, 0.5937320000", \
                        "0.0938052000, 0.1010600000, 0.1160070000, 0.1452340000, 0.2014710000, 0.3174340000, 0.6056590000", \
                        "0.1619220000, 0.1729840000, 0.1954410000, 0.2377080000, 0.3123710000, 0.4454350000, 0.7101610000");
                }
            }
            internal_power () {
                related_pin : "A2";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0158433300, 0.0169760682, 0.0195127164, 0.0252016470, 0.0381167820, 0.0676953000, 0.1356409260", \
                        "0.0156412980, 0.0167832882, 0.0193541364, 0.0251129070, 0.0381079620, 0.0677223000, 0.1355851260", \
                        "0.0154372500, 0.0165606282, 0.0191208564, 0.0249132870, 0.0379924020, 0.0677156400, 0.1357345260", \
                        "0.0153077760, 0.0164051082, 0.0189196164, 0.0246692070, 0.0377699220, 0.0675900000, 0.1357453260", \
                        "0.0152544060, 0.0163358082, 0.0188170164, 0.0245014470, 0.0375298020, 0.0673563600, 0.1356031260", \
                        "0.0153143460, 0.0163786482, 0.0188285364, 0.0244600470, 0.0374011020, 0.0671292000, 0.1353709260", \
                        "0.0158886540, 0.0168968682, 0.0192556764, 0.0247664070, 0.0375645420, 0.0671236200, 0.1352053260");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("-0.0023319864, -0.0033830046, -0.0058082490, -0.0113905044, -0.0242684208, -0.0538315830, -0.1217778714", \
                        "-0.0024263118, -0.0034721730, -0.0058855320, -0.0114543090, -0.0242840862, -0.0538147602, -0.1218100734", \
                        "-0.0025969680, -0.0036314352, -0.0060246324, -0.0115659900, -0.0243702846, -0.0538813908, -0.1218109176", \
                        "-0.0028173420, -0.0038434518, -0.0062157636, -0.0117197730, -0.0244792638, -0.0539528814, -0.1218554478", \
                        "-0.0029669400, -0.0040023738, -0.0063853416, -0.0118856430, -0.0246121200, -0.0540396000, -0.1219054248", \
                        "-0.0028031940, -0.0038674818, -0.0063052956, -0.0118824210, -0.0246708540, -0.0541076580, -0.1219518900", \
                        "-0.0018263412, -0.0029382804, -0.0054721494, -0.0112199490, -0.0242443836, -0.0538988472, -0.1218645846");
                }
            }
            timing () {
                related_pin : "A2";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0771405000, 0.0883976000, 0.1134380000, 0.1693930000, 0.2961480000, 0.5860750000, 1.2525000000", \
                        "0.0813676000, 0.0927006000, 0.1180430000, 0.1745930000, 0.3020300000, 0.5925730000, 1.2588900000", \
                        "0.0932035000, 0.1043620000, 0.1295930000, 0.1864260000, 0.3145920000, 0.6059370000, 1.2729900000", \
                        "0.1207970000, 0.1317910000, 0.1566220000, 0.2130600000, 0.3414360000, 0.6336490000, 1.3018000000", \
                        "0.1729260000, 0.1868160000, 0.2157550000, 0.2739440000, 0.4017890000, 0.6941400000, 1.3631600000", \
                        "0.2600600000, 0.2806940000, 0.3215950000, 0.3982480000, 0.5410760000, 0.8337100000, 1.5030800000", \
                        "0.4028440000, 0.4351000000, 0.4988090000, 0.6143670000, 0.8110950000, 1.1526300000, 1.8266700000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0324371000, 0.0368804000, 0.0465586000, 0.0675306000, 0.1137170000, 0.2177350000, 0.4555860000", \
                        "0.0367266000, 0.0411690000, 0.0508568000, 0.0718654000, 0.1181230000, 0.2222420000, 0.4597610000", \
                        "0.0474536000, 0.0516503000, 0.0611647000, 0.0821575000, 0.1284900000, 0.2327550000, 0.4706110000", \
                        "0.0675436000, 0.0732568000, 0.0848257000, 0.1066960000, 0.1527990000, 0.2571310000, 0.4952160000", \
                        "0.0915851000, 0.1001850000, 0.1176870000, 0.1507150000, 0.2086070000, 0.3138380000, 0.5518220000", \
                        "0.1122380000, 0.1253540000, 0.1521330000, 0.2028980000, 0.2916570000, 0.4374110000, 0.6832120000", \
                        "0.1063490000, 0.1262780000, 0.1672800000, 0.2455170000, 0.3829660000, 0.6077170000, 0.9602860000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0610415000, 0.0753330000, 0.1082460000, 0.1839150000, 0.3577230000, 0.7573100000, 1.6764300000", \
                        "0.0610777000, 0.0753536000, 0.1082530000, 0.1839130000, 0.3577290000, 0.7573070000, 1.6764300000", \
                        "0.0611702000, 0.0754020000, 0.1082730000, 0.1839190000, 0.3577300000, 0.7573110000, 1.6764300000", \
                        "0.0636098000, 0.0768995000, 0.1086890000, 0.1839500000, 0.3577310000, 0.7573110000, 1.6764300000", \
                        "0.0825462000, 0.0948323000, 0.1220020000, 0.1901040000, 0.3579050000, 0.7573150000, 1.6764400000", \
                        "0.1264010000, 0.1399740000, 0.1696830000, 0.2339610000, 0.3814380000, 0.7596640000, 1.6764400000", \
                        "0.2125540000, 0.2301780000, 0.2674250000, 0.3423340000, 0.4929730000, 0.8249140000, 1.6847000000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0314067000, 0.0363469000, 0.0476659000, 0.0736824000, 0.1338540000, 0.2730040000, 0.5937000000", \
                        "0.0308162000, 0.0359504000, 0.0474544000, 0.0736110000, 0.1338410000, 0.2730030000, 0.5937150000", \
                        "0.0315868000, 0.0361950000, 0.0471051000, 0.0732868000, 0.1338210000, 0.2730060000, 0.5936960000", \
                        "0.0432180000, 0.0478865000, 0.0572117000, 0.0787728000, 0.1343950000, 0.2730080000, 0.5937190000", \
                        "0.0664278000, 0.0728424000, 0.0857287000, 0.1105050000, 0.1577690000, 0.2784160000, 0.5937360000", \
                        "0.1082800000, 0.1180180000, 0.1373140000, 0.1726550000, 0.2344840000, 0.3441220000, 0.6119730000", \
                        "0.1805630000, 0.1961450000, 0.2266540000, 0.2814260000, 0.3727980000, 0.5216920000, 0.7755300000");
                }
            }
            internal_power () {
                related_pin : "B1";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0136678500, 0.0147775302, 0.0172906164, 0.0229694670, 0.0358959420, 0.0654897600, 0.1334809260", \
                        "0.0134490780, 0.0145601802, 0.0170864964, 0.0228074670, 0.0357895620, 0.0654199200, 0.1333963260", \
                        "0.0132337800, 0.0143322462, 0.0168456564, 0.0225758070, 0.0356088420, 0.0653099400, 0.1333315260", \
                        "0.0131059620, 0.0141848262, 0.0166631364, 0.0223493670, 0.0353699820, 0.0651267000, 0.1332415260", \
                        "0.0131466960, 0.0142039062, 0.0166415364, 0.0222586470, 0.0351898020, 0.0649047600, 0.1330705260", \
                        "0.0135252180, 0.0145570302, 0.0169430364, 0.0224683470, 0.0352652220, 0.0648221400, 0.1328977260", \
                        "0.0147028140, 0.0156929742, 0.0179994564, 0.0233897670, 0.0359729820, 0.0652455000, 0.1330237260");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("-0.0022736898, -0.0032729724, -0.0056333088, -0.0111605310, -0.0239609952, -0.0534663972, -0.1213469370", \
                        "-0.0023972184, -0.0033689682, -0.0056824830, -0.0111562920, -0.0239198958, -0.0534188412, -0.1213656930", \
                        "-0.0025968672, -0.0035540424, -0.0058253040, -0.0112290318, -0.0239254416, -0.0533720970, -0.1212767154", \
                        "-0.0028287000, -0.0037998558, -0.0060687882, -0.0114223230, -0.0240339906, -0.0534067956, -0.1212548850", \
                        "-0.0029239200, -0.0039414438, -0.0062765676, -0.0116708850, -0.0242426664, -0.0535293414, -0.1213063128", \
                        "-0.0026029242, -0.0036844578, -0.0061378596, -0.0116991270, -0.0243985626, -0.0536897142, -0.1214045082", \
                        "-0.0013106178, -0.0024761466, -0.0050935824, -0.0109308204, -0.0239907150, -0.0535778622, -0.1214079984");
                }
            }
            timing () {
                related_pin : "B1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0817661000, 0.0935221000, 0.1198950000, 0.1790040000, 0.3127540000, 0.6181140000, 1.3197200000", \
                        "0.0850951000, 0.0968663000, 0.1233900000, 0.1829200000, 0.3172740000, 0.6232270000, 1.3246800000", \
                        "0.0957140000, 0.1073610000, 0.1337510000, 0.1933740000, 0.3282610000, 0.6350260000, 1.3373000000", \
                        "0.1239990000, 0.1354000000, 0.1614110000, 0.2205710000, 0.3553180000, 0.6626490000, 1.3659200000", \
                        "0.1878510000, 0.2015300000, 0.2296440000, 0.2876780000, 0.4213850000, 0.7282160000, 1.4319700000", \
                        "0.2920110000, 0.3127080000, 0.3551660000, 0.4358630000, 0.5790660000, 0.8838250000, 1.5863700000", \
                        "0.4641120000, 0.4947250000, 0.5582060000, 0.6802990000, 0.8953300000, 1.2501100000, 1.9483000000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0173745000, 0.0198616000, 0.0253445000, 0.0376060000, 0.0654115000, 0.1290600000, 0.2757380000", \
                        "0.0222626000, 0.0247482000, 0.0302976000, 0.0426653000, 0.0706153000, 0.1344110000, 0.2806940000", \
                        "0.0310257000, 0.0345866000, 0.0414315000, 0.0540768000, 0.0821262000, 0.1461090000, 0.2928060000", \
                        "0.0412260000, 0.0468856000, 0.0577934000, 0.0769700000, 0.1085460000, 0.1725480000, 0.3194680000", \
                        "0.0496567000, 0.0586693000, 0.0760825000, 0.1066780000, 0.1563760000, 0.2337580000, 0.3804580000", \
                        "0.0463251000, 0.0606429000, 0.0882687000, 0.1370030000, 0.2160910000, 0.3377560000, 0.5215740000", \
                        "0.0036905500, 0.0261702000, 0.0698196000, 0.1471720000, 0.2729770000, 0.4661690000, 0.7545860000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0829594000, 0.0981654000, 0.1330320000, 0.2129820000, 0.3965110000, 0.8181370000, 1.7875700000", \
                        "0.0829021000, 0.0981314000, 0.1330250000, 0.2129810000, 0.3965130000, 0.8181400000, 1.7875700000", \
                        "0.0826196000, 0.0979763000, 0.1329850000, 0.2129810000, 0.3965150000, 0.8181390000, 1.7875700000", \
                        "0.0837508000, 0.0980778000, 0.1321050000, 0.2129160000, 0.3965170000, 0.8181380000, 1.7875800000", \
                        "0.1098110000, 0.1210450000, 0.1487440000, 0.2185290000, 0.3963030000, 0.8181440000, 1.7875700000", \
                        "0.1607470000, 0.1780220000, 0.2130800000, 0.2795520000, 0.4255580000, 0.8186420000, 1.7875800000", \
                        "0.2465070000, 0.2723610000, 0.3238780000, 0.4184900000, 0.5829140000, 0.9069270000, 1.7921000000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011503900, 0.0026467800, 0.0060896500, 0.0140109000, 0.0322360000, 0.0741677000");
                    values("0.0157997000, 0.0191971000, 0.0267160000, 0.0432764000, 0.0804910000, 0.1656740000, 0.3614220000", \
                        "0.0163002000, 0.0194008000, 0.0266538000, 0.0432613000, 0.0805057000, 0.1656530000, 0.3614270000", \
                        "0.0232607000, 0.0251110000, 0.0304911000, 0.0445974000, 0.0804700000, 0.1656770000, 0.3614120000", \
                        "0.0388937000, 0.0414751000, 0.0471242000, 0.0585996000, 0.0869816000, 0.1658440000, 0.3614610000", \
                        "0.0669681000, 0.0705500000, 0.0783022000, 0.0940539000, 0.1235660000, 0.1853440000, 0.3625050000", \
                        "0.1166770000, 0.1220000000, 0.1335570000, 0.1566800000, 0.1989560000, 0.2718630000, 0.4123340000", \
                        "0.2060750000, 0.2141450000, 0.2317820000, 0.2671400000, 0.3311340000, 0.4382220000, 0.6127830000");
                }
            }
        }
    }
}
