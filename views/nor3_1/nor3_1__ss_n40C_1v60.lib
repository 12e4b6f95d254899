/* nor3_1 at ss_n40C_1v60: written by tcl/char.tcl from ngspice runs on nor3_1.rc.spice (nor3_1); do not edit. */
library ("dulab_nor3_1__ss_n40C_1v60") {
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
    cell ("nor3_1") {
        leakage_power () {
            value : 2.710560e-07;
            when : "!A&!B&!C";
        }
        leakage_power () {
            value : 3.949584e-04;
            when : "!A&!B&C";
        }
        leakage_power () {
            value : 9.346365e-07;
            when : "!A&B&!C";
        }
        leakage_power () {
            value : 3.949584e-04;
            when : "!A&B&C";
        }
        leakage_power () {
            value : 6.873852e-07;
            when : "A&!B&!C";
        }
        leakage_power () {
            value : 3.949664e-04;
            when : "A&!B&C";
        }
        leakage_power () {
            value : 9.406716e-07;
            when : "A&B&!C";
        }
        leakage_power () {
            value : 3.949584e-04;
            when : "A&B&C";
        }
        area : 6.2560000000;
        cell_footprint : "dulab__nor3";
        cell_leakage_power : 1.978344e-04;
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
            capacitance : 0.0023354188;
            rise_capacitance : 0.0023368813;
            fall_capacitance : 0.0023339563;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("-0.0021829760, -0.0021973760, -0.0022293120, -0.0022767520, -0.0023193920, -0.0023488000, -0.0023699040");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0021463040, 0.0021859360, 0.0022242560, 0.0022744320, 0.0023179840, 0.0023477600, 0.0023689760");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0023665406;
            rise_capacitance : 0.0023671312;
            fall_capacitance : 0.0023659500;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("-0.0022706880, -0.0022793600, -0.0023014880, -0.0023267520, -0.0023434240, -0.0023532160, -0.0023602240");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0022584320, 0.0022744960, 0.0022999680, 0.0023253600, 0.0023417120, 0.0023516960, 0.0023587680");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("C") {
            direction : "input";
            capacitance : 0.0023756531;
            rise_capacitance : 0.0023762813;
            fall_capacitance : 0.0023750250;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("-0.0012502480, -0.0012541376, -0.0012551280, -0.0012561296, -0.0012563424, -0.0012564576, -0.0012564608");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0012630320, 0.0012597104, 0.0012576288, 0.0012574576, 0.0012573888, 0.0012575120, 0.0012574704");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "!(A | B | C)";
            max_capacitance : 0.0198768993;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011596700, 0.0026896500, 0.0062381800, 0.0144684000, 0.0335570000, 0.0778298000");
                    values("0.0125157600, 0.0133844064, 0.0153759680, 0.0199396096, 0.0302142080, 0.0525745600, 0.1116194560", \
                        "0.0124075040, 0.0132805024, 0.0152889280, 0.0198895296, 0.0302630080, 0.0527606400, 0.1115602560", \
                        "0.0122828160, 0.0131493024, 0.0151513280, 0.0197648896, 0.0302454080, 0.0530996800, 0.1018258560", \
                        "0.0122208160, 0.0130779904, 0.0150631680, 0.0196573696, 0.0302290880, 0.0537868800, 0.1039730560", \
                        "0.0122072960, 0.0130615424, 0.0150369280, 0.0196100096, 0.0301972480, 0.0545121600, 0.1078274560", \
                        "0.0122231680, 0.0130729984, 0.0150420480, 0.0196037696, 0.0301737280, 0.0546574400, 0.1109698560", \
                        "0.0122460320, 0.0130944544, 0.0150607680, 0.0196173696, 0.0301734080, 0.0546412800, 0.1113602560");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011596700, 0.0026896500, 0.0062381800, 0.0144684000, 0.0335570000, 0.0778298000");
                    values("0.0016621120, 0.0008220864, -0.0011256640, -0.0056391744, -0.0161453440, -0.0405387360, -0.0969975520", \
                        "0.0016172640, 0.0007780544, -0.0011696800, -0.0056904704, -0.0161882720, -0.0405653760, -0.0971155200", \
                        "0.0015586560, 0.0007193024, -0.0012270560, -0.0057485344, -0.0162468000, -0.0406271360, -0.0972287200", \
                        "0.0014871040, 0.0006513184, -0.0012898880, -0.0058044224, -0.0162964320, -0.0406744160, -0.0972764160", \
                        "0.0014019040, 0.0005690464, -0.0013657600, -0.0058667584, -0.0163425760, -0.0407070560, -0.0973016480", \
                        "0.0013456320, 0.0005103584, -0.0014287520, -0.0059320544, -0.0164009120, -0.0407473280, -0.0973257600", \
                        "0.0013518560, 0.0005124864, -0.0014340960, -0.0059520384, -0.0164410880, -0.0407981760, -0.0973658080");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011596700, 0.0026896500, 0.0062381800, 0.0144684000, 0.0335570000, 0.0778298000");
                    values("0.2963510000, 0.3306460000, 0.4094150000, 0.5901940000, 1.0065000000, 1.9685600000, 4.1991400000", \
                        "0.3026750000, 0.3371710000, 0.4164640000, 0.5983070000, 1.0159400000, 1.9791100000, 4.2069100000", \
                        "0.3291590000, 0.3634100000, 0.4424580000, 0.6245150000, 1.0433400000, 2.0083000000, 4.2384000000", \
                        "0.4085590000, 0.4424780000, 0.5208710000, 0.7019370000, 1.1201600000, 2.0860800000, 4.3185300000", \
                        "0.6219430000, 0.6557140000, 0.7336880000, 0.9138830000, 1.3306000000, 2.2950600000, 4.5278400000", \
                        "1.1711900000, 1.2116800000, 1.3008100000, 1.4916700000, 1.9080000000, 2.8708800000, 5.1015600000", \
                        "2.5146900000, 2.5770600000, 2.7078100000, 2.9686900000, 3.4773000000, 4.4818400000, 6.7126800000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011596700, 0.0026896500, 0.0062381800, 0.0144684000, 0.0335570000, 0.0778298000");
                    values("0.0288192000, 0.0322303000, 0.0398736000, 0.0567741000, 0.0940790000, 0.1776540000, 0.3694050000", \
                        "0.0375646000, 0.0409145000, 0.0484696000, 0.0652871000, 0.1025980000, 0.1863480000, 0.3755820000", \
                        "0.0625530000, 0.0658709000, 0.0729874000, 0.0893580000, 0.1264120000, 0.2102080000, 0.4018120000", \
                        "0.1151000000, 0.1206890000, 0.1322940000, 0.1546300000, 0.1943310000, 0.2775020000, 0.4691660000", \
                        "0.2110440000, 0.2209360000, 0.2415090000, 0.2810120000, 0.3505370000, 0.4643530000, 0.6592500000", \
                        "0.3766170000, 0.3952450000, 0.4338910000, 0.5075750000, 0.6353560000, 0.8402550000, 1.1544800000", \
                        "0.6184230000, 0.6565840000, 0.7350730000, 0.8824900000, 1.1316200000, 1.5184300000, 2.0926900000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011596700, 0.0026896500, 0.0062381800, 0.0144684000, 0.0335570000, 0.0778298000");
                    values("0.2614320000, 0.3036880000, 0.4016340000, 0.6285630000, 1.1545000000, 2.3736100000, 5.2005000000", \
                        "0.2614360000, 0.3036920000, 0.4016400000, 0.6285640000, 1.1545000000, 2.3736100000, 5.2005100000", \
                        "0.2614500000, 0.3036990000, 0.4016530000, 0.6285890000, 1.1545000000, 2.3736100000, 5.2005400000", \
                        "0.2614830000, 0.3037240000, 0.4016700000, 0.6286240000, 1.1544900000, 2.3736100000, 5.2005400000", \
                        "0.2653120000, 0.3061470000, 0.4022080000, 0.6286780000, 1.1545100000, 2.3735900000, 5.2005300000", \
                        "0.3260000000, 0.3653810000, 0.4537700000, 0.6594670000, 1.1612100000, 2.3735500000, 5.2005200000", \
                        "0.5211490000, 0.5646440000, 0.6606280000, 0.8719610000, 1.3379600000, 2.4405000000, 5.2006500000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011596700, 0.0026896500, 0.0062381800, 0.0144684000, 0.0335570000, 0.0778298000");
                    values("0.0287444000, 0.0327517000, 0.0417953000, 0.0622133000, 0.1085410000, 0.2153870000, 0.4642170000", \
                        "0.0279914000, 0.0320712000, 0.0412646000, 0.0618153000, 0.1082930000, 0.2153040000, 0.4642270000", \
                        "0.0319756000, 0.0350941000, 0.0426747000, 0.0614873000, 0.1078580000, 0.2151950000, 0.4639640000", \
                        "0.0548474000, 0.0585526000, 0.0662809000, 0.0811945000, 0.1167460000, 0.2153090000, 0.4639240000", \
                        "0.1017400000, 0.1081820000, 0.1214010000, 0.1465170000, 0.1906140000, 0.2669380000, 0.4747870000", \
                        "0.2039020000, 0.2156720000, 0.2395020000, 0.2834170000, 0.3580150000, 0.4786810000, 0.6708880000", \
                        "0.4487590000, 0.4715910000, 0.5164680000, 0.5959340000, 0.7243990000, 0.9252190000, 1.2381300000");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011596700, 0.0026896500, 0.0062381800, 0.0144684000, 0.0335570000, 0.0778298000");
                    values("0.0115547840, 0.0124217344, 0.0144106880, 0.0189708096, 0.0292559680, 0.0516318400, 0.1106434560", \
                        "0.0114316640, 0.0123021984, 0.0143070080, 0.0189008896, 0.0292718080, 0.0517950400, 0.1106754560", \
                        "0.0112986240, 0.0121635744, 0.0141618880, 0.0187693696, 0.0292455680, 0.0521276800, 0.1009410560", \
                        "0.0112138400, 0.0120702144, 0.0140535680, 0.0186428096, 0.0292078080, 0.0527747200, 0.1030034560", \
                        "0.0111652000, 0.0120189504, 0.0139938880, 0.0185656896, 0.0291489280, 0.0534584000, 0.1067858560", \
                        "0.0111394720, 0.0119894304, 0.0139588480, 0.0185216896, 0.0290914880, 0.0535740800, 0.1098722560", \
                        "0.0111241440, 0.0119729344, 0.0139399680, 0.0184975296, 0.0290546880, 0.0535235200, 0.1102418560");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011596700, 0.0026896500, 0.0062381800, 0.0144684000, 0.0335570000, 0.0778298000");
                    values("0.0009199488, 0.0000781920, -0.0018741776, -0.0064013200, -0.0169350192, -0.0413428800, -0.0978686240", \
                        "0.0009155328, 0.0000755184, -0.0018757760, -0.0064057792, -0.0169219776, -0.0413278720, -0.0979619840", \
                        "0.0008777680, 0.0000413184, -0.0019017040, -0.0064239040, -0.0169318048, -0.0413348320, -0.0979706080", \
                        "0.0007604624, -0.0000660464, -0.0019918848, -0.0064880832, -0.0169699648, -0.0413548000, -0.0979798400", \
                        "0.0005746720, -0.0002476544, -0.0021617568, -0.0066290656, -0.0170672272, -0.0414089424, -0.0980058240", \
                        "0.0004295680, -0.0004003632, -0.0023273248, -0.0068060656, -0.0172322528, -0.0415280080, -0.0980735824", \
                        "0.0003746512, -0.0004618848, -0.0024035504, -0.0069112928, -0.0173795152, -0.0416962608, -0.0982085120");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011596700, 0.0026896500, 0.0062381800, 0.0144684000, 0.0335570000, 0.0778298000");
                    values("0.2849790000, 0.3192270000, 0.3978690000, 0.5783590000, 0.9941090000, 1.9553700000, 4.1838100000", \
                        "0.2897470000, 0.3241650000, 0.4033030000, 0.5848250000, 1.0018900000, 1.9642400000, 4.1900600000", \
                        "0.3138960000, 0.3480740000, 0.4269540000, 0.6086860000, 1.0269300000, 1.9910300000, 4.2201400000", \
                        "0.3920380000, 0.4259070000, 0.5041810000, 0.6849770000, 1.1026700000, 2.0677600000, 4.2990700000", \
                        "0.6111760000, 0.6449470000, 0.7228990000, 0.9029760000, 1.3193500000, 2.2830700000, 4.5146900000", \
                        "1.1863600000, 1.2300800000, 1.3239300000, 1.5176100000, 1.9344000000, 2.8973200000, 5.1274100000", \
                        "2.5497800000, 2.6265700000, 2.7842700000, 3.0836100000, 3.6233400000, 4.6295600000, 6.8621500000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011596700, 0.0026896500, 0.0062381800, 0.0144684000, 0.0335570000, 0.0778298000");
                    values("0.0294827000, 0.0326580000, 0.0397920000, 0.0557182000, 0.0915762000, 0.1735380000, 0.3635370000", \
                        "0.0380688000, 0.0412302000, 0.0483520000, 0.0643001000, 0.1002540000, 0.1824220000, 0.3699340000", \
                        "0.0623094000, 0.0655401000, 0.0724312000, 0.0882251000, 0.1241740000, 0.2064910000, 0.3963630000", \
                        "0.1121160000, 0.1177620000, 0.1294750000, 0.1519670000, 0.1917700000, 0.2738720000, 0.4638800000", \
                        "0.2009730000, 0.2113790000, 0.2328540000, 0.2736910000, 0.3446510000, 0.4596260000, 0.6540200000", \
                        "0.3505490000, 0.3707740000, 0.4122560000, 0.4900030000, 0.6221690000, 0.8306070000, 1.1469200000", \
                        "0.5552770000, 0.5979080000, 0.6842700000, 0.8425590000, 1.1029400000, 1.4986400000, 2.0784100000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011596700, 0.0026896500, 0.0062381800, 0.0144684000, 0.0335570000, 0.0778298000");
                    values("0.2614310000, 0.3036870000, 0.4016350000, 0.6285610000, 1.1545000000, 2.3736100000, 5.2006100000", \
                        "0.2614370000, 0.3036920000, 0.4016410000, 0.6285630000, 1.1545000000, 2.3736100000, 5.2006200000", \
                        "0.2614480000, 0.3037010000, 0.4016520000, 0.6285900000, 1.1545000000, 2.3736100000, 5.2005400000", \
                        "0.2614890000, 0.3037290000, 0.4016690000, 0.6286280000, 1.1544900000, 2.3736100000, 5.2005400000", \
                        "0.2683240000, 0.3082290000, 0.4026370000, 0.6286810000, 1.1545100000, 2.3736100000, 5.2005700000", \
                        "0.3568570000, 0.3931780000, 0.4738360000, 0.6685240000, 1.1614600000, 2.3737000000, 5.2006100000", \
                        "0.6338360000, 0.6787170000, 0.7734810000, 0.9701010000, 1.3879500000, 2.4440900000, 5.2006800000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011596700, 0.0026896500, 0.0062381800, 0.0144684000, 0.0335570000, 0.0778298000");
                    values("0.0266149000, 0.0302813000, 0.0387610000, 0.0584346000, 0.1042070000, 0.2109070000, 0.4591120000", \
                        "0.0261171000, 0.0299000000, 0.0385504000, 0.0583416000, 0.1041930000, 0.2109060000, 0.4591160000", \
                        "0.0297470000, 0.0327874000, 0.0401471000, 0.0584776000, 0.1041220000, 0.2109140000, 0.4588940000", \
                        "0.0521246000, 0.0559448000, 0.0638639000, 0.0791608000, 0.1141520000, 0.2115490000, 0.4589040000", \
                        "0.1002440000, 0.1067710000, 0.1201260000, 0.1453950000, 0.1896330000, 0.2655670000, 0.4708410000", \
                        "0.2095350000, 0.2211140000, 0.2443360000, 0.2871570000, 0.3602380000, 0.4793480000, 0.6702790000", \
                        "0.4779050000, 0.4992770000, 0.5412850000, 0.6153170000, 0.7369460000, 0.9313710000, 1.2396400000");
                }
            }
            internal_power () {
                related_pin : "C";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011596700, 0.0026896500, 0.0062381800, 0.0144684000, 0.0335570000, 0.0778298000");
                    values("0.0105367360, 0.0114069504, 0.0134015680, 0.0179661696, 0.0282897280, 0.0507737600, 0.1095794560", \
                        "0.0103800320, 0.0112548864, 0.0132666880, 0.0178698496, 0.0282670080, 0.0508912000, 0.1095474560", \
                        "0.0102148800, 0.0110834944, 0.0130892480, 0.0177087296, 0.0282135680, 0.0511953600, 0.1001698560", \
                        "0.0100994720, 0.0109587424, 0.0129473280, 0.0175453696, 0.0281298880, 0.0517769600, 0.1021970560", \
                        "0.0100221760, 0.0108773024, 0.0128564480, 0.0174346496, 0.0280276480, 0.0523638400, 0.1058194560", \
                        "0.0099674560, 0.0108191904, 0.0127918080, 0.0173594496, 0.0279366080, 0.0524284800, 0.1087522560", \
                        "0.0099358560, 0.0107850144, 0.0127529280, 0.0173128896, 0.0278737280, 0.0523489600, 0.1090754560");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011596700, 0.0026896500, 0.0062381800, 0.0144684000, 0.0335570000, 0.0778298000");
                    values("-0.0001642016, -0.0010007984, -0.0029475408, -0.0074735408, -0.0180007808, -0.0424170592, -0.0989794560", \
                        "-0.0001737088, -0.0010020800, -0.0029371184, -0.0074544672, -0.0179696176, -0.0423876080, -0.0990277456", \
                        "-0.0002365040, -0.0010505200, -0.0029614944, -0.0074502816, -0.0179400800, -0.0423449984, -0.0989989296", \
                        "-0.0004007616, -0.0012010592, -0.0030832448, -0.0075256208, -0.0179671440, -0.0423359376, -0.0989691776", \
                        "-0.0006340736, -0.0014392523, -0.0033194560, -0.0077316464, -0.0181075536, -0.0424080192, -0.0989944112", \
                        "-0.0008099984, -0.0016324213, -0.0035438800, -0.0079928240, -0.0183672549, -0.0426001104, -0.0991022288", \
                        "-0.0008943280, -0.0017278848, -0.0036633216, -0.0081590272, -0.0186042504, -0.0428774805, -0.0993286704");
                }
            }
            timing () {
                related_pin : "C";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011596700, 0.0026896500, 0.0062381800, 0.0144684000, 0.0335570000, 0.0778298000");
                    values("0.2374750000, 0.2717930000, 0.3504530000, 0.5307690000, 0.9459640000, 1.9062400000, 4.1325300000", \
                        "0.2407430000, 0.2752960000, 0.3546100000, 0.5361990000, 0.9529600000, 1.9145400000, 4.1379000000", \
                        "0.2618350000, 0.2961200000, 0.3751970000, 0.5571530000, 0.9754310000, 1.9390900000, 4.1672300000", \
                        "0.3360540000, 0.3699890000, 0.4483730000, 0.6293020000, 1.0470900000, 2.0120300000, 4.2426800000", \
                        "0.5558320000, 0.5892030000, 0.6669420000, 0.8468390000, 1.2630700000, 2.2266200000, 4.4579400000", \
                        "1.1253000000, 1.1744700000, 1.2760500000, 1.4715900000, 1.8844400000, 2.8454200000, 5.0744700000", \
                        "2.3934000000, 2.4840100000, 2.6678900000, 3.0106400000, 3.6002900000, 4.6052000000, 6.8277100000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011596700, 0.0026896500, 0.0062381800, 0.0144684000, 0.0335570000, 0.0778298000");
                    values("0.0264154000, 0.0294200000, 0.0362628000, 0.0518205000, 0.0874389000, 0.1696020000, 0.3607490000", \
                        "0.0349770000, 0.0380098000, 0.0448993000, 0.0605360000, 0.0962857000, 0.1786660000, 0.3673020000", \
                        "0.0581762000, 0.0617086000, 0.0688920000, 0.0845161000, 0.1203520000, 0.2029190000, 0.3939070000", \
                        "0.1028750000, 0.1092830000, 0.1222620000, 0.1464260000, 0.1879350000, 0.2703770000, 0.4615320000", \
                        "0.1811140000, 0.1932020000, 0.2175080000, 0.2621090000, 0.3369160000, 0.4551410000, 0.6515850000", \
                        "0.3077680000, 0.3318430000, 0.3796530000, 0.4656040000, 0.6060230000, 0.8212330000, 1.1427600000", \
                        "0.4582260000, 0.5104260000, 0.6121930000, 0.7898090000, 1.0685400000, 1.4785900000, 2.0687700000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011596700, 0.0026896500, 0.0062381800, 0.0144684000, 0.0335570000, 0.0778298000");
                    values("0.2613920000, 0.3036740000, 0.4016530000, 0.6286400000, 1.1545600000, 2.3736600000, 5.2006200000", \
                        "0.2613680000, 0.3036650000, 0.4016520000, 0.6286410000, 1.1545600000, 2.3736600000, 5.2006300000", \
                        "0.2612970000, 0.3036370000, 0.4016530000, 0.6286440000, 1.1545600000, 2.3736600000, 5.2005900000", \
                        "0.2606050000, 0.3033170000, 0.4016080000, 0.6286530000, 1.1545700000, 2.3736600000, 5.2005900000", \
                        "0.2698150000, 0.3081860000, 0.4010170000, 0.6282770000, 1.1545900000, 2.3736700000, 5.2006000000", \
                        "0.4157470000, 0.4485110000, 0.5189220000, 0.6910670000, 1.1629400000, 2.3737100000, 5.2006200000", \
                        "0.7959450000, 0.8436600000, 0.9432190000, 1.1393100000, 1.5133800000, 2.4808100000, 5.2006900000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011596700, 0.0026896500, 0.0062381800, 0.0144684000, 0.0335570000, 0.0778298000");
                    values("0.0228357000, 0.0266239000, 0.0353508000, 0.0555196000, 0.1021850000, 0.2103300000, 0.4614250000", \
                        "0.0227095000, 0.0265301000, 0.0353229000, 0.0555142000, 0.1021830000, 0.2103330000, 0.4613560000", \
                        "0.0285535000, 0.0313634000, 0.0383923000, 0.0563807000, 0.1021660000, 0.2103230000, 0.4611340000", \
                        "0.0528678000, 0.0566201000, 0.0644964000, 0.0798577000, 0.1140210000, 0.2113140000, 0.4611530000", \
                        "0.1060930000, 0.1120440000, 0.1245180000, 0.1486710000, 0.1921340000, 0.2677610000, 0.4738070000", \
                        "0.2303910000, 0.2399170000, 0.2597870000, 0.2982700000, 0.3673540000, 0.4841900000, 0.6753830000", \
                        "0.5401510000, 0.5554700000, 0.5872450000, 0.6479300000, 0.7570150000, 0.9431110000, 1.2479100000");
                }
            }
        }
    }
}
