/* nand3_1 at tt_025C_1v80: written by tcl/char.tcl from ngspice runs on nand3_1.rc.spice (nand3_1); do not edit. */
library ("dulab_nand3_1__tt_025C_1v80") {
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
    cell ("nand3_1") {
        leakage_power () {
            value : 1.032626e-05;
            when : "!A&!B&!C";
        }
        leakage_power () {
            value : 1.798549e-05;
            when : "!A&!B&C";
        }
        leakage_power () {
            value : 1.881995e-05;
            when : "!A&B&!C";
        }
        leakage_power () {
            value : 2.048714e-04;
            when : "!A&B&C";
        }
        leakage_power () {
            value : 1.858993e-05;
            when : "A&!B&!C";
        }
        leakage_power () {
            value : 1.575848e-04;
            when : "A&!B&C";
        }
        leakage_power () {
            value : 1.532071e-04;
            when : "A&B&!C";
        }
        leakage_power () {
            value : 8.121479e-03;
            when : "A&B&C";
        }
        area : 6.2560000000;
        cell_footprint : "dulab__nand3";
        cell_leakage_power : 1.087858e-03;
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
            capacitance : 0.0026379472;
            rise_capacitance : 0.0026389556;
            fall_capacitance : 0.0026369389;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0029156040, -0.0028959660, -0.0028873440, -0.0028790820, -0.0028665180, -0.0028462860, -0.0028178460");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0041706000, 0.0041893020, 0.0041940720, 0.0041961420, 0.0041969700, 0.0041962860, 0.0041953320");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0025863222;
            rise_capacitance : 0.0025982722;
            fall_capacitance : 0.0025743722;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0035875080, -0.0035729460, -0.0035680140, -0.0035659260, -0.0035652060, -0.0035648640, -0.0035646660");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0035355600, 0.0035529840, 0.0035584200, 0.0035608860, 0.0035621820, 0.0035625060, 0.0035627040");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("C") {
            direction : "input";
            capacitance : 0.0024608333;
            rise_capacitance : 0.0024733389;
            fall_capacitance : 0.0024483278;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0035468640, -0.0035305740, -0.0035247420, -0.0035222040, -0.0035212320, -0.0035207640, -0.0035205660");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0034878060, 0.0035073180, 0.0035136000, 0.0035166240, 0.0035181900, 0.0035187660, 0.0035189640");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "!(A & B & C)";
            max_capacitance : 0.1222891412;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012885800, 0.0033208800, 0.0085584600, 0.0220565000, 0.0568433000, 0.1464940000");
                    values("0.0099366660, 0.0113074704, 0.0147202344, 0.0232952148, 0.0451586700, 0.1014588540, 0.2465557200", \
                        "0.0097160940, 0.0111063204, 0.0145897344, 0.0232775748, 0.0453053700, 0.1017522540, 0.2470399200", \
                        "0.0094414860, 0.0108219204, 0.0143159544, 0.0230824548, 0.0452079900, 0.1017144540, 0.2470813200", \
                        "0.0092417940, 0.0105790824, 0.0140149944, 0.0227724948, 0.0449882100, 0.1016280540, 0.2470741200", \
                        "0.0092519460, 0.0105420744, 0.0138951144, 0.0225021348, 0.0446753700, 0.1014246540, 0.2469661200", \
                        "0.0096537240, 0.0108947664, 0.0141399144, 0.0225951948, 0.0445092300, 0.1011438540, 0.2467285200", \
                        "0.0109830420, 0.0121469544, 0.0152388144, 0.0234323748, 0.0450342900, 0.1011816540, 0.2465449200");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012885800, 0.0033208800, 0.0085584600, 0.0220565000, 0.0568433000, 0.1464940000");
                    values("0.0010132020, -0.0002219436, -0.0034651476, -0.0119020392, -0.0337855680, -0.0901342440, -0.2352893220", \
                        "0.0008605962, -0.0003550194, -0.0035501796, -0.0119449512, -0.0337551300, -0.0900825120, -0.2353046580", \
                        "0.0006160806, -0.0005845680, -0.0037421514, -0.0120688074, -0.0338174640, -0.0901095300, -0.2353158180", \
                        "0.0003828852, -0.0008318934, -0.0039936114, -0.0122727204, -0.0339382224, -0.0901670760, -0.2353399920", \
                        "0.0003102282, -0.0009430758, -0.0041641380, -0.0124942302, -0.0341247600, -0.0902721600, -0.2353883580", \
                        "0.0006036912, -0.0007014294, -0.0040241610, -0.0125097966, -0.0342666000, -0.0904109256, -0.2354667120", \
                        "0.0018137520, 0.0004167684, -0.0030817836, -0.0118528812, -0.0339584616, -0.0903740886, -0.2355071400");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012885800, 0.0033208800, 0.0085584600, 0.0220565000, 0.0568433000, 0.1464940000");
                    values("0.0391307000, 0.0459577000, 0.0629327000, 0.1054600000, 0.2137000000, 0.4918780000, 1.2098100000", \
                        "0.0442227000, 0.0511368000, 0.0684261000, 0.1114570000, 0.2205390000, 0.5001040000, 1.2198400000", \
                        "0.0571139000, 0.0639407000, 0.0812373000, 0.1245710000, 0.2340630000, 0.5140270000, 1.2332500000", \
                        "0.0863830000, 0.0945988000, 0.1123110000, 0.1554850000, 0.2653210000, 0.5456530000, 1.2642700000", \
                        "0.1350970000, 0.1480460000, 0.1758000000, 0.2287050000, 0.3383240000, 0.6191890000, 1.3384400000", \
                        "0.2146910000, 0.2352470000, 0.2793200000, 0.3633730000, 0.5077910000, 0.7890160000, 1.5100300000", \
                        "0.3500320000, 0.3813860000, 0.4499240000, 0.5830290000, 0.8127020000, 1.1828300000, 1.9039300000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012885800, 0.0033208800, 0.0085584600, 0.0220565000, 0.0568433000, 0.1464940000");
                    values("0.0369273000, 0.0435191000, 0.0601982000, 0.1024950000, 0.2107090000, 0.4892550000, 1.2077600000", \
                        "0.0405208000, 0.0472126000, 0.0641267000, 0.1067470000, 0.2153950000, 0.4945500000, 1.2134300000", \
                        "0.0497727000, 0.0563734000, 0.0733488000, 0.1162580000, 0.2251790000, 0.5044870000, 1.2235600000", \
                        "0.0677815000, 0.0765247000, 0.0958419000, 0.1386420000, 0.2478090000, 0.5273960000, 1.2465300000", \
                        "0.0881848000, 0.1014660000, 0.1306410000, 0.1884750000, 0.3008160000, 0.5803300000, 1.2996700000", \
                        "0.1026190000, 0.1229140000, 0.1673070000, 0.2551960000, 0.4136120000, 0.7038670000, 1.4226100000", \
                        "0.0886878000, 0.1190620000, 0.1861070000, 0.3199370000, 0.5604790000, 0.9686320000, 1.7082900000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012885800, 0.0033208800, 0.0085584600, 0.0220565000, 0.0568433000, 0.1464940000");
                    values("0.0368710000, 0.0459201000, 0.0693141000, 0.1296490000, 0.2851720000, 0.6859840000, 1.7189300000", \
                        "0.0368544000, 0.0459265000, 0.0693988000, 0.1300180000, 0.2860230000, 0.6880000000, 1.7246200000", \
                        "0.0374232000, 0.0459395000, 0.0694426000, 0.1300130000, 0.2860200000, 0.6881540000, 1.7241400000", \
                        "0.0494961000, 0.0557155000, 0.0742486000, 0.1302360000, 0.2859260000, 0.6878970000, 1.7239400000", \
                        "0.0798727000, 0.0880179000, 0.1065310000, 0.1493320000, 0.2877910000, 0.6886220000, 1.7230300000", \
                        "0.1316630000, 0.1444820000, 0.1721180000, 0.2255190000, 0.3366490000, 0.6918480000, 1.7247100000", \
                        "0.2164910000, 0.2372620000, 0.2823210000, 0.3666210000, 0.5124050000, 0.8006480000, 1.7298300000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012885800, 0.0033208800, 0.0085584600, 0.0220565000, 0.0568433000, 0.1464940000");
                    values("0.0384516000, 0.0471434000, 0.0694447000, 0.1265420000, 0.2732970000, 0.6513250000, 1.6255100000", \
                        "0.0382441000, 0.0470087000, 0.0694508000, 0.1266820000, 0.2737240000, 0.6523530000, 1.6286000000", \
                        "0.0391011000, 0.0471624000, 0.0689116000, 0.1265950000, 0.2736160000, 0.6521990000, 1.6281600000", \
                        "0.0517333000, 0.0591502000, 0.0767070000, 0.1278810000, 0.2734920000, 0.6523240000, 1.6285900000", \
                        "0.0770834000, 0.0864601000, 0.1081690000, 0.1547850000, 0.2800930000, 0.6524020000, 1.6269600000", \
                        "0.1240740000, 0.1375770000, 0.1674750000, 0.2272790000, 0.3478790000, 0.6677460000, 1.6283600000", \
                        "0.2043560000, 0.2248810000, 0.2703490000, 0.3574190000, 0.5176300000, 0.8231400000, 1.6570600000");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012885800, 0.0033208800, 0.0085584600, 0.0220565000, 0.0568433000, 0.1464940000");
                    values("0.0130919040, 0.0143937864, 0.0177188544, 0.0262295748, 0.0480798900, 0.1044198540, 0.2495815200", \
                        "0.0129270060, 0.0142483104, 0.0176216544, 0.0261901548, 0.0481054500, 0.1044504540, 0.2495581200", \
                        "0.0126758520, 0.0140097744, 0.0174069144, 0.0260385948, 0.0480260700, 0.1044126540, 0.2495401200", \
                        "0.0124549380, 0.0137747304, 0.0171639144, 0.0258094548, 0.0478725300, 0.1043352540, 0.2495095200", \
                        "0.0124275240, 0.0137173104, 0.0170409744, 0.0256222548, 0.0476678700, 0.1041966540, 0.2494267200", \
                        "0.0127815300, 0.0140352084, 0.0172839744, 0.0257302548, 0.0475989300, 0.1040292540, 0.2493025200", \
                        "0.0140253300, 0.0152250804, 0.0183609144, 0.0265809348, 0.0481466700, 0.1042092540, 0.2492611200");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012885800, 0.0033208800, 0.0085584600, 0.0220565000, 0.0568433000, 0.1464940000");
                    values("0.0011053800, -0.0001465236, -0.0034093476, -0.0118609992, -0.0337614480, -0.0901188000, -0.2352703320", \
                        "0.0009767628, -0.0002562156, -0.0034738776, -0.0118957752, -0.0337225140, -0.0900580680, -0.2352839580", \
                        "0.0007721172, -0.0004428810, -0.0036277974, -0.0119930112, -0.0337716000, -0.0900795600, -0.2352927060", \
                        "0.0005389578, -0.0006791400, -0.0038534796, -0.0121646988, -0.0338703480, -0.0901261620, -0.2353123260", \
                        "0.0003791052, -0.0008604612, -0.0040638294, -0.0123871986, -0.0340392564, -0.0902174940, -0.2353539420", \
                        "0.0004095378, -0.0008588808, -0.0041208246, -0.0125252334, -0.0342222714, -0.0903601026, -0.2354294700", \
                        "0.0010919700, -0.0002489796, -0.0036435078, -0.0122391756, -0.0341507412, -0.0904248306, -0.2355045120");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012885800, 0.0033208800, 0.0085584600, 0.0220565000, 0.0568433000, 0.1464940000");
                    values("0.0511611000, 0.0578828000, 0.0748510000, 0.1177350000, 0.2270560000, 0.5079850000, 1.2325700000", \
                        "0.0564439000, 0.0632584000, 0.0804707000, 0.1236480000, 0.2334220000, 0.5150100000, 1.2399500000", \
                        "0.0693109000, 0.0761662000, 0.0934705000, 0.1369110000, 0.2469760000, 0.5287640000, 1.2538100000", \
                        "0.1006910000, 0.1075170000, 0.1246430000, 0.1681200000, 0.2784670000, 0.5605430000, 1.2858400000", \
                        "0.1585710000, 0.1692660000, 0.1932540000, 0.2418080000, 0.3518860000, 0.6341380000, 1.3596000000", \
                        "0.2531600000, 0.2700830000, 0.3081200000, 0.3845650000, 0.5225690000, 0.8047960000, 1.5300900000", \
                        "0.4105560000, 0.4367550000, 0.4963690000, 0.6176960000, 0.8366040000, 1.1996300000, 1.9247400000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012885800, 0.0033208800, 0.0085584600, 0.0220565000, 0.0568433000, 0.1464940000");
                    values("0.0470772000, 0.0536370000, 0.0702472000, 0.1124830000, 0.2207060000, 0.4993360000, 1.2179000000", \
                        "0.0511489000, 0.0578044000, 0.0746113000, 0.1170820000, 0.2256240000, 0.5047430000, 1.2237300000", \
                        "0.0596913000, 0.0664423000, 0.0834406000, 0.1261500000, 0.2349280000, 0.5141940000, 1.2332300000", \
                        "0.0763060000, 0.0842324000, 0.1029620000, 0.1463010000, 0.2554850000, 0.5350410000, 1.2541800000", \
                        "0.0995880000, 0.1110080000, 0.1364770000, 0.1894740000, 0.3025170000, 0.5828100000, 1.3023800000", \
                        "0.1191480000, 0.1372670000, 0.1770200000, 0.2556830000, 0.4007530000, 0.6922170000, 1.4132400000", \
                        "0.1105080000, 0.1392200000, 0.2020990000, 0.3257960000, 0.5453970000, 0.9219260000, 1.6666200000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012885800, 0.0033208800, 0.0085584600, 0.0220565000, 0.0568433000, 0.1464940000");
                    values("0.0471763000, 0.0563557000, 0.0800282000, 0.1410850000, 0.2984900000, 0.7040160000, 1.7487600000", \
                        "0.0471577000, 0.0563379000, 0.0800494000, 0.1411690000, 0.2986450000, 0.7046880000, 1.7492900000", \
                        "0.0470622000, 0.0562909000, 0.0800575000, 0.1411670000, 0.2986630000, 0.7046090000, 1.7492000000", \
                        "0.0544001000, 0.0619064000, 0.0825921000, 0.1410950000, 0.2986820000, 0.7045790000, 1.7496900000", \
                        "0.0842714000, 0.0922466000, 0.1103430000, 0.1565760000, 0.2998960000, 0.7043680000, 1.7492100000", \
                        "0.1379760000, 0.1500900000, 0.1769320000, 0.2302080000, 0.3443430000, 0.7082290000, 1.7499400000", \
                        "0.2262120000, 0.2461750000, 0.2898460000, 0.3721970000, 0.5175160000, 0.8118210000, 1.7545200000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012885800, 0.0033208800, 0.0085584600, 0.0220565000, 0.0568433000, 0.1464940000");
                    values("0.0389313000, 0.0474946000, 0.0695945000, 0.1265600000, 0.2733010000, 0.6513370000, 1.6255000000", \
                        "0.0389351000, 0.0474931000, 0.0696487000, 0.1266690000, 0.2735990000, 0.6522510000, 1.6276200000", \
                        "0.0393813000, 0.0476884000, 0.0696974000, 0.1266510000, 0.2737100000, 0.6522360000, 1.6280900000", \
                        "0.0475671000, 0.0546173000, 0.0740228000, 0.1278550000, 0.2737020000, 0.6520390000, 1.6269600000", \
                        "0.0688183000, 0.0770043000, 0.0970551000, 0.1449350000, 0.2780260000, 0.6522140000, 1.6285100000", \
                        "0.1125310000, 0.1232050000, 0.1479110000, 0.2017620000, 0.3238210000, 0.6628480000, 1.6285000000", \
                        "0.1929300000, 0.2080800000, 0.2428300000, 0.3146230000, 0.4588200000, 0.7702190000, 1.6481800000");
                }
            }
            internal_power () {
                related_pin : "C";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012885800, 0.0033208800, 0.0085584600, 0.0220565000, 0.0568433000, 0.1464940000");
                    values("0.0157539780, 0.0170436204, 0.0203536944, 0.0288609948, 0.0507266100, 0.1071234540, 0.2523445200", \
                        "0.0156517200, 0.0169471404, 0.0202818744, 0.0288127548, 0.0507237300, 0.1070784540, 0.2522095200", \
                        "0.0155048760, 0.0168101604, 0.0201537144, 0.0287146548, 0.0506511900, 0.1070298540, 0.2521591200", \
                        "0.0153687600, 0.0166712004, 0.0200199744, 0.0285897348, 0.0505671300, 0.1069704540, 0.2520907200", \
                        "0.0153754200, 0.0166607604, 0.0199684944, 0.0285107148, 0.0504715500, 0.1069056540, 0.2520889200", \
                        "0.0157323600, 0.0169898004, 0.0202422744, 0.0286829748, 0.0505129500, 0.1068768540, 0.2520367200", \
                        "0.0169656480, 0.0181776204, 0.0213307344, 0.0295723548, 0.0511373700, 0.1071522540, 0.2521213200");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012885800, 0.0033208800, 0.0085584600, 0.0220565000, 0.0568433000, 0.1464940000");
                    values("0.0010108980, -0.0002420856, -0.0035066016, -0.0119603772, -0.0338606280, -0.0902124900, -0.2353576860", \
                        "0.0009116730, -0.0003263292, -0.0035596656, -0.0119870532, -0.0338175900, -0.0901545840, -0.2353807440", \
                        "0.0007093566, -0.0005114700, -0.0037036872, -0.0120785148, -0.0338638680, -0.0901753380, -0.2353898880", \
                        "0.0004925088, -0.0007300710, -0.0039144312, -0.0122384106, -0.0339560478, -0.0902187180, -0.2354083560", \
                        "0.0003311136, -0.0009102510, -0.0041178006, -0.0124505820, -0.0341163108, -0.0903055320, -0.2354477940", \
                        "0.0003071304, -0.0009560970, -0.0042087312, -0.0126043668, -0.0343025424, -0.0904459950, -0.2355213438", \
                        "0.0007949250, -0.0005226534, -0.0038771928, -0.0124219728, -0.0342835506, -0.0905311206, -0.2356015824");
                }
            }
            timing () {
                related_pin : "C";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012885800, 0.0033208800, 0.0085584600, 0.0220565000, 0.0568433000, 0.1464940000");
                    values("0.0569354000, 0.0637696000, 0.0808662000, 0.1235190000, 0.2310930000, 0.5063170000, 1.2149500000", \
                        "0.0624955000, 0.0693687000, 0.0866037000, 0.1294190000, 0.2373530000, 0.5130760000, 1.2218300000", \
                        "0.0757978000, 0.0827120000, 0.0999978000, 0.1429420000, 0.2509980000, 0.5268220000, 1.2356300000", \
                        "0.1077310000, 0.1144700000, 0.1316340000, 0.1746380000, 0.2828340000, 0.5587790000, 1.2676500000", \
                        "0.1719140000, 0.1814560000, 0.2032890000, 0.2488580000, 0.3568380000, 0.6328220000, 1.3417400000", \
                        "0.2771100000, 0.2920860000, 0.3263370000, 0.3971050000, 0.5285570000, 0.8042730000, 1.5128600000", \
                        "0.4511990000, 0.4744700000, 0.5281100000, 0.6402370000, 0.8481820000, 1.2002300000, 1.9087400000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012885800, 0.0033208800, 0.0085584600, 0.0220565000, 0.0568433000, 0.1464940000");
                    values("0.0517594000, 0.0583060000, 0.0749002000, 0.1171110000, 0.2252690000, 0.5038450000, 1.2224900000", \
                        "0.0558007000, 0.0624447000, 0.0791925000, 0.1216390000, 0.2301730000, 0.5093080000, 1.2282600000", \
                        "0.0636691000, 0.0704033000, 0.0873266000, 0.1300080000, 0.2387880000, 0.5180130000, 1.2370000000", \
                        "0.0780508000, 0.0854413000, 0.1033810000, 0.1464700000, 0.2555150000, 0.5349430000, 1.2540500000", \
                        "0.0991044000, 0.1085190000, 0.1303970000, 0.1795310000, 0.2914930000, 0.5714480000, 1.2909200000", \
                        "0.1184590000, 0.1332080000, 0.1659290000, 0.2322770000, 0.3649050000, 0.6542590000, 1.3745100000", \
                        "0.1077730000, 0.1321550000, 0.1856030000, 0.2906400000, 0.4785850000, 0.8244420000, 1.5661700000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012885800, 0.0033208800, 0.0085584600, 0.0220565000, 0.0568433000, 0.1464940000");
                    values("0.0556989000, 0.0646729000, 0.0877456000, 0.1473060000, 0.3012470000, 0.6983410000, 1.7214400000", \
                        "0.0556427000, 0.0646239000, 0.0877604000, 0.1473860000, 0.3014720000, 0.6988870000, 1.7239200000", \
                        "0.0552376000, 0.0643842000, 0.0876688000, 0.1473610000, 0.3014630000, 0.6983660000, 1.7231300000", \
                        "0.0597997000, 0.0677171000, 0.0889191000, 0.1472330000, 0.3014420000, 0.6986250000, 1.7231800000", \
                        "0.0879287000, 0.0955326000, 0.1130280000, 0.1603670000, 0.3023780000, 0.6991330000, 1.7239800000", \
                        "0.1424330000, 0.1538240000, 0.1795640000, 0.2309960000, 0.3445550000, 0.7018860000, 1.7238600000", \
                        "0.2333980000, 0.2520900000, 0.2934770000, 0.3736850000, 0.5162850000, 0.8051800000, 1.7293300000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012885800, 0.0033208800, 0.0085584600, 0.0220565000, 0.0568433000, 0.1464940000");
                    values("0.0390271000, 0.0475627000, 0.0696180000, 0.1265590000, 0.2733000000, 0.6513250000, 1.6255200000", \
                        "0.0390523000, 0.0475736000, 0.0696847000, 0.1267050000, 0.2736500000, 0.6519590000, 1.6280900000", \
                        "0.0392759000, 0.0477188000, 0.0697315000, 0.1266540000, 0.2735990000, 0.6522970000, 1.6270600000", \
                        "0.0441172000, 0.0517854000, 0.0723413000, 0.1274680000, 0.2736940000, 0.6524370000, 1.6281600000", \
                        "0.0591487000, 0.0671077000, 0.0874957000, 0.1388420000, 0.2773570000, 0.6521930000, 1.6285300000", \
                        "0.0963315000, 0.1055110000, 0.1275300000, 0.1794810000, 0.3093910000, 0.6620260000, 1.6278200000", \
                        "0.1724140000, 0.1846030000, 0.2130280000, 0.2744770000, 0.4098460000, 0.7391580000, 1.6476100000");
                }
            }
        }
    }
}
