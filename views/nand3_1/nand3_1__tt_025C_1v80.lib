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
            value : 1.055387e-05;
            when : "!A&!B&!C";
        }
        leakage_power () {
            value : 1.818895e-05;
            when : "!A&!B&C";
        }
        leakage_power () {
            value : 1.902195e-05;
            when : "!A&B&!C";
        }
        leakage_power () {
            value : 2.048714e-04;
            when : "!A&B&C";
        }
        leakage_power () {
            value : 1.884942e-05;
            when : "A&!B&!C";
        }
        leakage_power () {
            value : 1.578385e-04;
            when : "A&!B&C";
        }
        leakage_power () {
            value : 1.534655e-04;
            when : "A&B&!C";
        }
        leakage_power () {
            value : 8.121479e-03;
            when : "A&B&C";
        }
        area : 6.2560000000;
        cell_footprint : "dulab__nand3";
        cell_leakage_power : 1.088034e-03;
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
            capacitance : 0.0026740389;
            rise_capacitance : 0.0026750667;
            fall_capacitance : 0.0026730111;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0028074420, -0.0027874800, -0.0027785700, -0.0027697860, -0.0027563220, -0.0027345960, -0.0027040320");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0042078600, 0.0042267960, 0.0042314940, 0.0042335820, 0.0042344100, 0.0042337080, 0.0042327540");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0025797333;
            rise_capacitance : 0.0025919222;
            fall_capacitance : 0.0025675444;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0035866800, -0.0035718480, -0.0035668620, -0.0035647560, -0.0035640180, -0.0035636580, -0.0035634600");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0035342820, 0.0035517600, 0.0035572140, 0.0035596980, 0.0035609940, 0.0035613360, 0.0035615160");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("C") {
            direction : "input";
            capacitance : 0.0024590806;
            rise_capacitance : 0.0024716944;
            fall_capacitance : 0.0024464667;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0035438580, -0.0035273700, -0.0035214840, -0.0035189280, -0.0035179200, -0.0035174520, -0.0035172360");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0034843860, 0.0035039340, 0.0035102520, 0.0035132940, 0.0035148600, 0.0035154360, 0.0035156520");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "!(A & B & C)";
            max_capacitance : 0.1218337554;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012885800, 0.0033208800, 0.0085584600, 0.0220565000, 0.0568433000, 0.1464940000");
                    values("0.0099949680, 0.0113664204, 0.0147798144, 0.0233556948, 0.0452186100, 0.1015182540, 0.2466151200", \
                        "0.0097750260, 0.0111655764, 0.0146413944, 0.0233139348, 0.0452817900, 0.1015542540, 0.2466601200", \
                        "0.0095005260, 0.0108813024, 0.0143751744, 0.0231364548, 0.0452243700, 0.1016370540, 0.2465323200", \
                        "0.0092997720, 0.0106375644, 0.0140743944, 0.0228338748, 0.0450305100, 0.1015992540, 0.2467789200", \
                        "0.0093082860, 0.0105987564, 0.0139375944, 0.0225651348, 0.0447326100, 0.1014228540, 0.2468113200", \
                        "0.0097084800, 0.0109498464, 0.0141858144, 0.0226277748, 0.0445619700, 0.1011780540, 0.2466943200", \
                        "0.0110355660, 0.0122000004, 0.0152845344, 0.0234696348, 0.0450258300, 0.1012284540, 0.2465791200");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012885800, 0.0033208800, 0.0085584600, 0.0220565000, 0.0568433000, 0.1464940000");
                    values("0.0010022220, -0.0002328696, -0.0034760016, -0.0119130732, -0.0337967460, -0.0901457100, -0.2353009320", \
                        "0.0008489250, -0.0003666726, -0.0035660736, -0.0119607732, -0.0337703760, -0.0901075500, -0.2353403700", \
                        "0.0006034374, -0.0005969340, -0.0037547964, -0.0120806226, -0.0338282820, -0.0901173960, -0.2353258800", \
                        "0.0003687912, -0.0008457858, -0.0040068360, -0.0122844582, -0.0339483276, -0.0901746000, -0.2353442220", \
                        "0.0002946114, -0.0009584046, -0.0041824386, -0.0125086644, -0.0341360892, -0.0902811780, -0.2353942440", \
                        "0.0005865516, -0.0007183566, -0.0040454460, -0.0125291844, -0.0342809820, -0.0904216950, -0.2354753520", \
                        "0.0017939880, 0.0003975084, -0.0031082796, -0.0118752012, -0.0339787422, -0.0903880674, -0.2355169860");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012885800, 0.0033208800, 0.0085584600, 0.0220565000, 0.0568433000, 0.1464940000");
                    values("0.0392643000, 0.0460972000, 0.0630818000, 0.1056250000, 0.2138860000, 0.4921110000, 1.2101600000", \
                        "0.0443588000, 0.0512781000, 0.0685177000, 0.1114670000, 0.2201510000, 0.4985150000, 1.2151300000", \
                        "0.0572496000, 0.0640815000, 0.0813499000, 0.1246390000, 0.2338510000, 0.5128340000, 1.2296300000", \
                        "0.0865555000, 0.0947597000, 0.1124590000, 0.1556040000, 0.2652110000, 0.5448430000, 1.2627300000", \
                        "0.1353460000, 0.1482750000, 0.1759100000, 0.2287910000, 0.3383250000, 0.6183420000, 1.3371000000", \
                        "0.2150530000, 0.2355790000, 0.2796600000, 0.3635170000, 0.5077390000, 0.7887860000, 1.5078200000", \
                        "0.3505420000, 0.3818520000, 0.4503130000, 0.5833890000, 0.8129620000, 1.1825100000, 1.9025900000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012885800, 0.0033208800, 0.0085584600, 0.0220565000, 0.0568433000, 0.1464940000");
                    values("0.0369590000, 0.0435611000, 0.0602714000, 0.1026570000, 0.2110850000, 0.4901770000, 1.2100900000", \
                        "0.0405631000, 0.0472618000, 0.0641650000, 0.1068100000, 0.2154890000, 0.4945320000, 1.2134000000", \
                        "0.0498412000, 0.0564436000, 0.0734242000, 0.1163690000, 0.2254000000, 0.5048800000, 1.2237400000", \
                        "0.0679406000, 0.0766771000, 0.0959857000, 0.1388070000, 0.2481270000, 0.5280010000, 1.2476800000", \
                        "0.0884719000, 0.1017490000, 0.1308880000, 0.1887360000, 0.3011760000, 0.5811010000, 1.3012400000", \
                        "0.1030920000, 0.1233770000, 0.1679150000, 0.2558480000, 0.4142610000, 0.7047120000, 1.4243300000", \
                        "0.0894217000, 0.1197840000, 0.1869500000, 0.3208080000, 0.5617580000, 0.9698260000, 1.7103600000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012885800, 0.0033208800, 0.0085584600, 0.0220565000, 0.0568433000, 0.1464940000");
                    values("0.0370089000, 0.0460554000, 0.0694585000, 0.1298160000, 0.2853960000, 0.6863540000, 1.7196900000", \
                        "0.0369947000, 0.0460646000, 0.0694602000, 0.1298100000, 0.2853910000, 0.6863450000, 1.7196900000", \
                        "0.0375382000, 0.0460680000, 0.0694564000, 0.1298190000, 0.2853890000, 0.6863550000, 1.7196800000", \
                        "0.0495624000, 0.0557952000, 0.0743578000, 0.1300240000, 0.2853970000, 0.6863450000, 1.7197000000", \
                        "0.0799864000, 0.0881196000, 0.1063280000, 0.1490750000, 0.2872120000, 0.6863680000, 1.7196800000", \
                        "0.1318520000, 0.1446530000, 0.1719430000, 0.2251520000, 0.3356250000, 0.6902640000, 1.7197000000", \
                        "0.2168260000, 0.2375550000, 0.2821370000, 0.3662260000, 0.5111610000, 0.7982760000, 1.7247200000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012885800, 0.0033208800, 0.0085584600, 0.0220565000, 0.0568433000, 0.1464940000");
                    values("0.0386796000, 0.0474135000, 0.0697997000, 0.1270660000, 0.2741540000, 0.6530470000, 1.6294100000", \
                        "0.0384641000, 0.0472610000, 0.0697376000, 0.1270550000, 0.2741550000, 0.6530480000, 1.6293900000", \
                        "0.0392782000, 0.0473862000, 0.0691937000, 0.1269990000, 0.2741640000, 0.6530480000, 1.6293900000", \
                        "0.0519320000, 0.0593253000, 0.0769580000, 0.1282220000, 0.2741570000, 0.6530440000, 1.6294000000", \
                        "0.0773074000, 0.0866813000, 0.1082240000, 0.1549370000, 0.2804420000, 0.6530630000, 1.6294200000", \
                        "0.1243920000, 0.1378920000, 0.1674110000, 0.2273860000, 0.3479810000, 0.6682140000, 1.6294300000", \
                        "0.2048480000, 0.2253520000, 0.2700740000, 0.3574570000, 0.5171760000, 0.8231380000, 1.6573900000");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012885800, 0.0033208800, 0.0085584600, 0.0220565000, 0.0568433000, 0.1464940000");
                    values("0.0132732180, 0.0145744164, 0.0178986744, 0.0264095748, 0.0482615100, 0.1046034540, 0.2497723200", \
                        "0.0131097960, 0.0144300024, 0.0177948144, 0.0263607948, 0.0482737500, 0.1045512540, 0.2497039200", \
                        "0.0128595960, 0.0141927264, 0.0175921344, 0.0262277748, 0.0482249700, 0.1046088540, 0.2495257200", \
                        "0.0126367920, 0.0139565484, 0.0173453544, 0.0260074548, 0.0480894300, 0.1045908540, 0.2497615200", \
                        "0.0126065880, 0.0138966444, 0.0172261944, 0.0258155748, 0.0478919700, 0.1044810540, 0.2498209200", \
                        "0.0129576960, 0.0142119864, 0.0174648744, 0.0259138548, 0.0478176300, 0.1043460540, 0.2497723200", \
                        "0.0141966540, 0.0153976104, 0.0185335344, 0.0267632748, 0.0483365700, 0.1045062540, 0.2497687200");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012885800, 0.0033208800, 0.0085584600, 0.0220565000, 0.0568433000, 0.1464940000");
                    values("0.0011150640, -0.0001371276, -0.0034003116, -0.0118526292, -0.0337542840, -0.0901117620, -0.2352625380", \
                        "0.0009893322, -0.0002438676, -0.0034696296, -0.0118892412, -0.0337131720, -0.0900508320, -0.2352863520", \
                        "0.0007847820, -0.0004307562, -0.0036182178, -0.0119826972, -0.0337597200, -0.0900645120, -0.2352752100", \
                        "0.0005506200, -0.0006668928, -0.0038421072, -0.0121531446, -0.0338572980, -0.0901103220, -0.2352918600", \
                        "0.0003884544, -0.0008505108, -0.0040568976, -0.0123785136, -0.0340281630, -0.0902042640, -0.2353375080", \
                        "0.0004122900, -0.0008553384, -0.0041171310, -0.0125196498, -0.0342164610, -0.0903499218, -0.2354165640", \
                        "0.0010757340, -0.0002628036, -0.0036546984, -0.0122443218, -0.0341501004, -0.0904206132, -0.2354944320");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012885800, 0.0033208800, 0.0085584600, 0.0220565000, 0.0568433000, 0.1464940000");
                    values("0.0519161000, 0.0586738000, 0.0757288000, 0.1188100000, 0.2285830000, 0.5106130000, 1.2379800000", \
                        "0.0572001000, 0.0640494000, 0.0812781000, 0.1245980000, 0.2346380000, 0.5166290000, 1.2425100000", \
                        "0.0700552000, 0.0769498000, 0.0943174000, 0.1379300000, 0.2483500000, 0.5308280000, 1.2567600000", \
                        "0.1014780000, 0.1082710000, 0.1254930000, 0.1691560000, 0.2799080000, 0.5628870000, 1.2898200000", \
                        "0.1598020000, 0.1704390000, 0.1943220000, 0.2427820000, 0.3533160000, 0.6365760000, 1.3642300000", \
                        "0.2551220000, 0.2719870000, 0.3098220000, 0.3860640000, 0.5239780000, 0.8072300000, 1.5350200000", \
                        "0.4136150000, 0.4396930000, 0.4989680000, 0.6200310000, 0.8387750000, 1.2020000000, 1.9297400000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012885800, 0.0033208800, 0.0085584600, 0.0220565000, 0.0568433000, 0.1464940000");
                    values("0.0476307000, 0.0542077000, 0.0708544000, 0.1131810000, 0.2216200000, 0.5008000000, 1.2207700000", \
                        "0.0517356000, 0.0584105000, 0.0752202000, 0.1177290000, 0.2263090000, 0.5053400000, 1.2240200000", \
                        "0.0603357000, 0.0671032000, 0.0841079000, 0.1269070000, 0.2358270000, 0.5153390000, 1.2344700000", \
                        "0.0770631000, 0.0849724000, 0.1036760000, 0.1470090000, 0.2563620000, 0.5362620000, 1.2561700000", \
                        "0.1005880000, 0.1119530000, 0.1372750000, 0.1900730000, 0.3032210000, 0.5839050000, 1.3044500000", \
                        "0.1205210000, 0.1385440000, 0.1781680000, 0.2566060000, 0.4012620000, 0.6928460000, 1.4149000000", \
                        "0.1121460000, 0.1407690000, 0.2035810000, 0.3270780000, 0.5464760000, 0.9221790000, 1.6673100000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012885800, 0.0033208800, 0.0085584600, 0.0220565000, 0.0568433000, 0.1464940000");
                    values("0.0479580000, 0.0571762000, 0.0809400000, 0.1422500000, 0.3002960000, 0.7074830000, 1.7564900000", \
                        "0.0479504000, 0.0571699000, 0.0809391000, 0.1422480000, 0.3002910000, 0.7074780000, 1.7565000000", \
                        "0.0478349000, 0.0571141000, 0.0809205000, 0.1422460000, 0.3002900000, 0.7074820000, 1.7564800000", \
                        "0.0548846000, 0.0624760000, 0.0833679000, 0.1422180000, 0.3003040000, 0.7074870000, 1.7564900000", \
                        "0.0847057000, 0.0926931000, 0.1106430000, 0.1573380000, 0.3013280000, 0.7074900000, 1.7565000000", \
                        "0.1385570000, 0.1507040000, 0.1771870000, 0.2302920000, 0.3453850000, 0.7104370000, 1.7565200000", \
                        "0.2272090000, 0.2470710000, 0.2901730000, 0.3727830000, 0.5180990000, 0.8134430000, 1.7605100000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012885800, 0.0033208800, 0.0085584600, 0.0220565000, 0.0568433000, 0.1464940000");
                    values("0.0392843000, 0.0478536000, 0.0699911000, 0.1270910000, 0.2741580000, 0.6530430000, 1.6294100000", \
                        "0.0392735000, 0.0478464000, 0.0699841000, 0.1270920000, 0.2741580000, 0.6530380000, 1.6294100000", \
                        "0.0396273000, 0.0480053000, 0.0700324000, 0.1270940000, 0.2741550000, 0.6530400000, 1.6294100000", \
                        "0.0476687000, 0.0547576000, 0.0742746000, 0.1282160000, 0.2741700000, 0.6530470000, 1.6294100000", \
                        "0.0688613000, 0.0770860000, 0.0969257000, 0.1448350000, 0.2785320000, 0.6530490000, 1.6294100000", \
                        "0.1126240000, 0.1232720000, 0.1478310000, 0.2015640000, 0.3235470000, 0.6632050000, 1.6294200000", \
                        "0.1934520000, 0.2085140000, 0.2429780000, 0.3146770000, 0.4573520000, 0.7681600000, 1.6482400000");
                }
            }
            internal_power () {
                related_pin : "C";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012885800, 0.0033208800, 0.0085584600, 0.0220565000, 0.0568433000, 0.1464940000");
                    values("0.0159232320, 0.0172130004, 0.0205232544, 0.0290318148, 0.0508992300, 0.1072980540, 0.2525263200", \
                        "0.0158224680, 0.0171177804, 0.0204445944, 0.0289760148, 0.0508815900, 0.1071774540, 0.2523787200", \
                        "0.0156775500, 0.0169827804, 0.0203293944, 0.0288971748, 0.0508486500, 0.1072260540, 0.2521555200", \
                        "0.0155421540, 0.0168445404, 0.0201933144, 0.0287814348, 0.0507800700, 0.1072368540, 0.2524039200", \
                        "0.0155483100, 0.0168339204, 0.0201492144, 0.0286993548, 0.0506951100, 0.1071990540, 0.2524993200", \
                        "0.0159043320, 0.0171622404, 0.0204192144, 0.0288642348, 0.0507330900, 0.1071792540, 0.2525227200", \
                        "0.0171355500, 0.0183480804, 0.0215024544, 0.0297503748, 0.0513260100, 0.1074600540, 0.2526325200");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012885800, 0.0033208800, 0.0085584600, 0.0220565000, 0.0568433000, 0.1464940000");
                    values("0.0010239660, -0.0002295216, -0.0034943436, -0.0119489832, -0.0338504580, -0.0902026260, -0.2353476780", \
                        "0.0009252000, -0.0003131802, -0.0035459316, -0.0119737332, -0.0337990320, -0.0901356120, -0.2353678380", \
                        "0.0007232580, -0.0004978602, -0.0036941616, -0.0120680208, -0.0338517000, -0.0901584540, -0.2353631400", \
                        "0.0005065542, -0.0007159194, -0.0039013596, -0.0122262300, -0.0339422778, -0.0902019960, -0.2353853700", \
                        "0.0003435264, -0.0008966790, -0.0041075244, -0.0124393464, -0.0341031348, -0.0902903580, -0.2354295240", \
                        "0.0003167262, -0.0009457128, -0.0041990832, -0.0125946774, -0.0342921330, -0.0904331142, -0.2355068880", \
                        "0.0007923672, -0.0005237298, -0.0038773026, -0.0124180938, -0.0342786870, -0.0905221080, -0.2355886872");
                }
            }
            timing () {
                related_pin : "C";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012885800, 0.0033208800, 0.0085584600, 0.0220565000, 0.0568433000, 0.1464940000");
                    values("0.0573995000, 0.0642629000, 0.0814008000, 0.1241260000, 0.2317910000, 0.5071550000, 1.2160800000", \
                        "0.0629655000, 0.0698674000, 0.0870804000, 0.1299060000, 0.2377440000, 0.5129200000, 1.2202700000", \
                        "0.0762806000, 0.0832175000, 0.1005190000, 0.1435020000, 0.2515570000, 0.5271090000, 1.2344100000", \
                        "0.1082130000, 0.1149740000, 0.1321800000, 0.1752280000, 0.2834730000, 0.5593590000, 1.2675700000", \
                        "0.1727060000, 0.1822250000, 0.2039600000, 0.2494180000, 0.3574960000, 0.6335080000, 1.3422700000", \
                        "0.2785100000, 0.2934010000, 0.3274710000, 0.3980090000, 0.5292100000, 0.8049810000, 1.5137200000", \
                        "0.4534450000, 0.4765660000, 0.5299420000, 0.6417440000, 0.8492800000, 1.2009400000, 1.9096900000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012885800, 0.0033208800, 0.0085584600, 0.0220565000, 0.0568433000, 0.1464940000");
                    values("0.0523384000, 0.0589033000, 0.0755377000, 0.1178380000, 0.2262110000, 0.5053260000, 1.2253800000", \
                        "0.0563830000, 0.0630462000, 0.0798460000, 0.1223480000, 0.2309630000, 0.5098980000, 1.2287700000", \
                        "0.0642725000, 0.0710276000, 0.0880002000, 0.1307630000, 0.2396800000, 0.5192340000, 1.2381700000", \
                        "0.0787752000, 0.0861701000, 0.1041150000, 0.1472470000, 0.2564860000, 0.5363740000, 1.2565400000", \
                        "0.1000270000, 0.1094110000, 0.1311680000, 0.1802410000, 0.2923450000, 0.5727020000, 1.2932100000", \
                        "0.1197570000, 0.1344280000, 0.1670130000, 0.2330920000, 0.3655200000, 0.6551120000, 1.3764700000", \
                        "0.1095380000, 0.1338070000, 0.1871160000, 0.2918880000, 0.4793580000, 0.8248460000, 1.5672100000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012885800, 0.0033208800, 0.0085584600, 0.0220565000, 0.0568433000, 0.1464940000");
                    values("0.0563415000, 0.0653142000, 0.0884145000, 0.1480060000, 0.3020510000, 0.6994460000, 1.7233800000", \
                        "0.0562772000, 0.0652803000, 0.0883971000, 0.1480090000, 0.3020560000, 0.6994570000, 1.7233600000", \
                        "0.0558582000, 0.0650138000, 0.0882983000, 0.1480000000, 0.3020570000, 0.6994520000, 1.7233800000", \
                        "0.0602720000, 0.0682235000, 0.0894823000, 0.1478360000, 0.3020490000, 0.6994550000, 1.7233900000", \
                        "0.0882926000, 0.0958874000, 0.1131820000, 0.1607290000, 0.3028080000, 0.6994670000, 1.7233900000", \
                        "0.1428810000, 0.1542300000, 0.1794990000, 0.2309760000, 0.3449610000, 0.7024940000, 1.7234000000", \
                        "0.2341890000, 0.2527520000, 0.2935930000, 0.3731840000, 0.5153170000, 0.8050860000, 1.7281900000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012885800, 0.0033208800, 0.0085584600, 0.0220565000, 0.0568433000, 0.1464940000");
                    values("0.0393930000, 0.0479235000, 0.0700259000, 0.1270950000, 0.2741540000, 0.6530480000, 1.6294000000", \
                        "0.0393985000, 0.0479380000, 0.0700319000, 0.1270950000, 0.2741560000, 0.6530470000, 1.6293900000", \
                        "0.0396204000, 0.0480815000, 0.0700864000, 0.1271040000, 0.2741550000, 0.6530500000, 1.6293900000", \
                        "0.0443435000, 0.0520564000, 0.0726739000, 0.1278500000, 0.2741710000, 0.6530480000, 1.6294100000", \
                        "0.0592837000, 0.0672479000, 0.0875310000, 0.1390180000, 0.2777200000, 0.6530620000, 1.6294000000", \
                        "0.0963660000, 0.1055070000, 0.1274490000, 0.1794220000, 0.3092780000, 0.6623820000, 1.6294200000", \
                        "0.1725240000, 0.1846730000, 0.2129040000, 0.2743600000, 0.4084700000, 0.7380690000, 1.6486400000");
                }
            }
        }
    }
}
