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
            value : 2.710324e-07;
            when : "!A&!B&!C";
        }
        leakage_power () {
            value : 3.949584e-04;
            when : "!A&!B&C";
        }
        leakage_power () {
            value : 9.330157e-07;
            when : "!A&B&!C";
        }
        leakage_power () {
            value : 3.949584e-04;
            when : "!A&B&C";
        }
        leakage_power () {
            value : 6.869884e-07;
            when : "A&!B&!C";
        }
        leakage_power () {
            value : 3.949546e-04;
            when : "A&!B&C";
        }
        leakage_power () {
            value : 9.310325e-07;
            when : "A&B&!C";
        }
        leakage_power () {
            value : 3.949584e-04;
            when : "A&B&C";
        }
        area : 6.2560000000;
        cell_footprint : "dulab__nor3";
        cell_leakage_power : 1.978315e-04;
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
            capacitance : 0.0023840500;
            rise_capacitance : 0.0023855125;
            fall_capacitance : 0.0023825875;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("-0.0021917920, -0.0022052000, -0.0022352480, -0.0022805600, -0.0023223200, -0.0023512640, -0.0023719360");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0021544160, 0.0021936800, 0.0022300960, 0.0022782080, 0.0023208960, 0.0023502400, 0.0023710880");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0025233062;
            rise_capacitance : 0.0025239375;
            fall_capacitance : 0.0025226750;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("-0.0022751360, -0.0022805120, -0.0023006240, -0.0023257920, -0.0023428320, -0.0023527040, -0.0023596480");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0022607520, 0.0022756640, 0.0022987360, 0.0023244000, 0.0023410720, 0.0023512800, 0.0023582880");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("C") {
            direction : "input";
            capacitance : 0.0024600281;
            rise_capacitance : 0.0024606187;
            fall_capacitance : 0.0024594375;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("-0.0012290656, -0.0012328224, -0.0012338064, -0.0012348016, -0.0012350160, -0.0012351184, -0.0012351120");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0012417136, 0.0012383824, 0.0012362768, 0.0012361168, 0.0012359344, 0.0012360800, 0.0012361056");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "!(A | B | C)";
            max_capacitance : 0.0201970442;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011596700, 0.0026896500, 0.0062381800, 0.0144684000, 0.0335570000, 0.0778298000");
                    values("0.0121824800, 0.0130541984, 0.0150498880, 0.0196221696, 0.0299298880, 0.0523769600, 0.1113058560", \
                        "0.0120621600, 0.0129387744, 0.0149534080, 0.0195632896, 0.0299759680, 0.0525825600, 0.1114482560", \
                        "0.0119323520, 0.0128008224, 0.0148068480, 0.0194292096, 0.0299391680, 0.0528952000, 0.1017602560", \
                        "0.0118710080, 0.0127294304, 0.0147090880, 0.0193069696, 0.0298946880, 0.0535211200, 0.1038354560", \
                        "0.0118572000, 0.0127115424, 0.0146810880, 0.0192546496, 0.0298460480, 0.0541785600, 0.1075858560", \
                        "0.0118758880, 0.0127263104, 0.0146994880, 0.0192610496, 0.0298268480, 0.0543211200, 0.1106338560", \
                        "0.0118995040, 0.0127485344, 0.0147182080, 0.0192888896, 0.0298551680, 0.0543132800, 0.1110226560");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011596700, 0.0026896500, 0.0062381800, 0.0144684000, 0.0335570000, 0.0778298000");
                    values("0.0012166400, 0.0003769184, -0.0015701600, -0.0060821664, -0.0165857760, -0.0409754560, -0.0974236000", \
                        "0.0011718080, 0.0003329824, -0.0016137920, -0.0061295264, -0.0166239200, -0.0409967840, -0.0975124640", \
                        "0.0011135040, 0.0002747264, -0.0016706400, -0.0061905024, -0.0166851040, -0.0410591680, -0.0976536000", \
                        "0.0010390880, 0.0002042944, -0.0017353920, -0.0062463744, -0.0167344160, -0.0411080320, -0.0977033120", \
                        "0.0009497264, 0.0001180224, -0.0018147040, -0.0063121984, -0.0167831360, -0.0411417440, -0.0977298560", \
                        "0.0008945200, 0.0000598032, -0.0018793776, -0.0063796544, -0.0168434560, -0.0411835680, -0.0977554560", \
                        "0.0009052992, 0.0000669424, -0.0018805824, -0.0063972224, -0.0168835680, -0.0412361600, -0.0977974720");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011596700, 0.0026896500, 0.0062381800, 0.0144684000, 0.0335570000, 0.0778298000");
                    values("0.2814620000, 0.3158920000, 0.3948550000, 0.5759260000, 0.9927240000, 1.9557900000, 4.1887200000", \
                        "0.2873320000, 0.3219820000, 0.4015480000, 0.5840720000, 1.0023600000, 1.9670800000, 4.2025000000", \
                        "0.3136440000, 0.3479870000, 0.4272310000, 0.6096810000, 1.0294500000, 1.9958000000, 4.2288700000", \
                        "0.3931200000, 0.4271000000, 0.5056160000, 0.6871470000, 1.1060400000, 2.0732600000, 4.3081300000", \
                        "0.6068120000, 0.6405930000, 0.7187230000, 0.8991660000, 1.3166300000, 2.2822500000, 4.5176800000", \
                        "1.1524600000, 1.1937500000, 1.2844400000, 1.4775300000, 1.8949400000, 2.8594900000, 5.0928100000", \
                        "2.4844400000, 2.5491600000, 2.6835400000, 2.9490000000, 3.4623500000, 4.4712000000, 6.7072000000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011596700, 0.0026896500, 0.0062381800, 0.0144684000, 0.0335570000, 0.0778298000");
                    values("0.0274036000, 0.0308277000, 0.0384984000, 0.0554493000, 0.0928284000, 0.1764780000, 0.3682860000", \
                        "0.0361912000, 0.0395455000, 0.0471157000, 0.0640579000, 0.1015120000, 0.1855720000, 0.3776250000", \
                        "0.0611209000, 0.0645573000, 0.0717349000, 0.0880884000, 0.1252290000, 0.2091800000, 0.4012050000", \
                        "0.1125650000, 0.1183510000, 0.1302770000, 0.1530170000, 0.1931550000, 0.2763780000, 0.4682180000", \
                        "0.2064480000, 0.2166970000, 0.2378290000, 0.2781260000, 0.3484460000, 0.4629630000, 0.6581190000", \
                        "0.3678910000, 0.3871990000, 0.4268340000, 0.5020950000, 0.6314320000, 0.8375880000, 1.1527000000", \
                        "0.6006040000, 0.6401890000, 0.7206990000, 0.8714260000, 1.1237900000, 1.5133000000, 2.0892600000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011596700, 0.0026896500, 0.0062381800, 0.0144684000, 0.0335570000, 0.0778298000");
                    values("0.2386010000, 0.2809530000, 0.3790920000, 0.6063340000, 1.1328300000, 2.3530800000, 5.1825100000", \
                        "0.2386100000, 0.2809610000, 0.3790960000, 0.6067800000, 1.1334300000, 2.3539100000, 5.1861200000", \
                        "0.2386250000, 0.2809720000, 0.3791040000, 0.6063710000, 1.1333600000, 2.3541800000, 5.1843800000", \
                        "0.2386700000, 0.2810010000, 0.3793030000, 0.6068120000, 1.1334900000, 2.3542200000, 5.1845600000", \
                        "0.2432650000, 0.2839500000, 0.3799860000, 0.6067950000, 1.1334600000, 2.3541700000, 5.1850500000", \
                        "0.3038560000, 0.3437820000, 0.4341770000, 0.6394960000, 1.1409600000, 2.3551400000, 5.1849500000", \
                        "0.4944990000, 0.5392290000, 0.6388260000, 0.8530530000, 1.3214300000, 2.4239600000, 5.1861200000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011596700, 0.0026896500, 0.0062381800, 0.0144684000, 0.0335570000, 0.0778298000");
                    values("0.0265267000, 0.0305576000, 0.0397210000, 0.0602442000, 0.1066600000, 0.2135060000, 0.4623730000", \
                        "0.0258071000, 0.0299298000, 0.0391854000, 0.0599043000, 0.1065280000, 0.2135490000, 0.4623800000", \
                        "0.0303794000, 0.0334114000, 0.0408981000, 0.0596048000, 0.1060260000, 0.2134230000, 0.4623100000", \
                        "0.0526968000, 0.0565428000, 0.0645788000, 0.0798333000, 0.1151190000, 0.2135710000, 0.4624040000", \
                        "0.0978263000, 0.1045800000, 0.1185170000, 0.1441900000, 0.1888830000, 0.2655980000, 0.4734090000", \
                        "0.1963950000, 0.2088400000, 0.2339880000, 0.2792970000, 0.3551330000, 0.4769780000, 0.6700120000", \
                        "0.4331930000, 0.4575430000, 0.5059220000, 0.5882830000, 0.7197450000, 0.9223540000, 1.2366900000");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011596700, 0.0026896500, 0.0062381800, 0.0144684000, 0.0335570000, 0.0778298000");
                    values("0.0112823360, 0.0121537984, 0.0141487680, 0.0187192896, 0.0290366080, 0.0514918400, 0.1104002560", \
                        "0.0111389760, 0.0120149024, 0.0140249280, 0.0186332096, 0.0290401280, 0.0516563200, 0.1104242560", \
                        "0.0109930560, 0.0118611744, 0.0138609280, 0.0184868096, 0.0289881280, 0.0519585600, 0.1008594560", \
                        "0.0109039360, 0.0117623904, 0.0137402880, 0.0183357696, 0.0289202880, 0.0525553600, 0.1028994560", \
                        "0.0108512480, 0.0117059104, 0.0136772480, 0.0182517696, 0.0288406080, 0.0531718400, 0.1065970560", \
                        "0.0108255040, 0.0116814624, 0.0136577280, 0.0182194496, 0.0287838080, 0.0532804800, 0.1095826560", \
                        "0.0108085440, 0.0116524864, 0.0136188480, 0.0181826496, 0.0287713280, 0.0532344000, 0.1099410560");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011596700, 0.0026896500, 0.0062381800, 0.0144684000, 0.0335570000, 0.0778298000");
                    values("0.0004842688, -0.0003571744, -0.0023087472, -0.0068345616, -0.0173666160, -0.0417713008, -0.0982890256", \
                        "0.0004794128, -0.0003602656, -0.0023095408, -0.0068378416, -0.0173508064, -0.0417537856, -0.0983469552", \
                        "0.0004357984, -0.0003991264, -0.0023398832, -0.0068592336, -0.0173645392, -0.0417623072, -0.0983920048", \
                        "0.0003053968, -0.0005185984, -0.0024399440, -0.0069296800, -0.0174057264, -0.0417850304, -0.0984050960", \
                        "0.0001072384, -0.0007126880, -0.0026218848, -0.0070811680, -0.0175092864, -0.0418427056, -0.0984322480", \
                        "-0.0000400752, -0.0008695456, -0.0027939840, -0.0072674880, -0.0176844016, -0.0419683712, -0.0985033504", \
                        "-0.0000919984, -0.0009289360, -0.0028692352, -0.0073745168, -0.0178378080, -0.0421456336, -0.0986455664");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011596700, 0.0026896500, 0.0062381800, 0.0144684000, 0.0335570000, 0.0778298000");
                    values("0.2726120000, 0.3070510000, 0.3859710000, 0.5668400000, 0.9831560000, 1.9454300000, 4.1762400000", \
                        "0.2766150000, 0.3112570000, 0.3909340000, 0.5731260000, 0.9910540000, 1.9549400000, 4.1884300000", \
                        "0.3002920000, 0.3346070000, 0.4138630000, 0.5960810000, 1.0154800000, 1.9810100000, 4.2132700000", \
                        "0.3785180000, 0.4124750000, 0.4908990000, 0.6721320000, 1.0908700000, 2.0573200000, 4.2916900000", \
                        "0.5978840000, 0.6316950000, 0.7098420000, 0.8903310000, 1.3075600000, 2.2725000000, 4.5070000000", \
                        "1.1674500000, 1.2125100000, 1.3085800000, 1.5055400000, 1.9232100000, 2.8875700000, 5.1206600000", \
                        "2.5136700000, 2.5926900000, 2.7555800000, 3.0621000000, 3.6083200000, 4.6207000000, 6.8583500000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011596700, 0.0026896500, 0.0062381800, 0.0144684000, 0.0335570000, 0.0778298000");
                    values("0.0283860000, 0.0315871000, 0.0387580000, 0.0547272000, 0.0906217000, 0.1726080000, 0.3626300000", \
                        "0.0370058000, 0.0401805000, 0.0473883000, 0.0633972000, 0.0994557000, 0.1818990000, 0.3722120000", \
                        "0.0611706000, 0.0645086000, 0.0714748000, 0.0872466000, 0.1232610000, 0.2056980000, 0.3960100000", \
                        "0.1098930000, 0.1157300000, 0.1277530000, 0.1506410000, 0.1908260000, 0.2729570000, 0.4631560000", \
                        "0.1965490000, 0.2073280000, 0.2293790000, 0.2710150000, 0.3428140000, 0.4584220000, 0.6531180000", \
                        "0.3415570000, 0.3624190000, 0.4051880000, 0.4846840000, 0.6184930000, 0.8281520000, 1.1452500000", \
                        "0.5359310000, 0.5800170000, 0.6694000000, 0.8314400000, 1.0951800000, 1.4935000000, 2.0751900000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011596700, 0.0026896500, 0.0062381800, 0.0144684000, 0.0335570000, 0.0778298000");
                    values("0.2385950000, 0.2809520000, 0.3790910000, 0.6063340000, 1.1328300000, 2.3530800000, 5.1826100000", \
                        "0.2386030000, 0.2809590000, 0.3793700000, 0.6067430000, 1.1333800000, 2.3541100000, 5.1857900000", \
                        "0.2386180000, 0.2809680000, 0.3793200000, 0.6063720000, 1.1334200000, 2.3540300000, 5.1842200000", \
                        "0.2386680000, 0.2809940000, 0.3793500000, 0.6067790000, 1.1335400000, 2.3540700000, 5.1844500000", \
                        "0.2464590000, 0.2861930000, 0.3804680000, 0.6067580000, 1.1335200000, 2.3543400000, 5.1844200000", \
                        "0.3351630000, 0.3735160000, 0.4558390000, 0.6494350000, 1.1413000000, 2.3549800000, 5.1849800000", \
                        "0.6042380000, 0.6523620000, 0.7507050000, 0.9508750000, 1.3750200000, 2.4289000000, 5.1864300000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011596700, 0.0026896500, 0.0062381800, 0.0144684000, 0.0335570000, 0.0778298000");
                    values("0.0246782000, 0.0283652000, 0.0368509000, 0.0565256000, 0.1022710000, 0.2089240000, 0.4570980000", \
                        "0.0241793000, 0.0279577000, 0.0366128000, 0.0564425000, 0.1023140000, 0.2091000000, 0.4574300000", \
                        "0.0281077000, 0.0310848000, 0.0383586000, 0.0565815000, 0.1022240000, 0.2091070000, 0.4574590000", \
                        "0.0496715000, 0.0536528000, 0.0618789000, 0.0775317000, 0.1123520000, 0.2097780000, 0.4574370000", \
                        "0.0957436000, 0.1025940000, 0.1166460000, 0.1426240000, 0.1877710000, 0.2640000000, 0.4695620000", \
                        "0.2010300000, 0.2136590000, 0.2382130000, 0.2824250000, 0.3569850000, 0.4771990000, 0.6691640000", \
                        "0.4608080000, 0.4847080000, 0.5297400000, 0.6070780000, 0.7315620000, 0.9282180000, 1.2388100000");
                }
            }
            internal_power () {
                related_pin : "C";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011596700, 0.0026896500, 0.0062381800, 0.0144684000, 0.0335570000, 0.0778298000");
                    values("0.0102028640, 0.0110750784, 0.0130722880, 0.0176405696, 0.0279914880, 0.0505588800, 0.1092386560", \
                        "0.0100312640, 0.0109035744, 0.0129220480, 0.0175332096, 0.0279617280, 0.0506889600, 0.1092850560", \
                        "0.0098565600, 0.0107212864, 0.0127332480, 0.0173700096, 0.0278932480, 0.0509665600, 0.1000658560", \
                        "0.0097380320, 0.0105918464, 0.0125836480, 0.0171866496, 0.0277871680, 0.0515003200, 0.1020402560", \
                        "0.0096561920, 0.0105089184, 0.0124888640, 0.0170692096, 0.0276703680, 0.0520222400, 0.1055794560", \
                        "0.0096013760, 0.0104553664, 0.0124286080, 0.0169962496, 0.0275698880, 0.0520702400, 0.1083874560", \
                        "0.0095693120, 0.0104201664, 0.0123883360, 0.0169496896, 0.0275118080, 0.0519752000, 0.1086946560");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011596700, 0.0026896500, 0.0062381800, 0.0144684000, 0.0335570000, 0.0778298000");
                    values("-0.0007039270, -0.0015392450, -0.0034848462, -0.0080102158, -0.0185386992, -0.0429564985, -0.0995254590", \
                        "-0.0007236621, -0.0015477962, -0.0034788821, -0.0079933304, -0.0185086969, -0.0429313976, -0.0995953810", \
                        "-0.0008033744, -0.0016078322, -0.0035110416, -0.0079924004, -0.0184788080, -0.0428832232, -0.0995379645", \
                        "-0.0009812848, -0.0017728224, -0.0036437712, -0.0080729462, -0.0185067761, -0.0428722410, -0.0995047851", \
                        "-0.0012152704, -0.0020150336, -0.0038880080, -0.0082883920, -0.0186516723, -0.0429446165, -0.0995281581", \
                        "-0.0013853360, -0.0022044832, -0.0041128000, -0.0085558384, -0.0189208416, -0.0431424304, -0.0996370042", \
                        "-0.0014664144, -0.0022964144, -0.0042305248, -0.0087235184, -0.0191643888, -0.0434302656, -0.0998714864");
                }
            }
            timing () {
                related_pin : "C";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011596700, 0.0026896500, 0.0062381800, 0.0144684000, 0.0335570000, 0.0778298000");
                    values("0.2205270000, 0.2549470000, 0.3337320000, 0.5141910000, 0.9296830000, 1.8906900000, 4.1189500000", \
                        "0.2232940000, 0.2580690000, 0.3376300000, 0.5197050000, 0.9370390000, 1.8997700000, 4.1298800000", \
                        "0.2440890000, 0.2785020000, 0.3578380000, 0.5402440000, 0.9594110000, 1.9241100000, 4.1549300000", \
                        "0.3182680000, 0.3522360000, 0.4309420000, 0.6122540000, 1.0307500000, 1.9970000000, 4.2301200000", \
                        "0.5387000000, 0.5716830000, 0.6494110000, 0.8298260000, 1.2464600000, 2.2113000000, 4.4451000000", \
                        "1.0976200000, 1.1491300000, 1.2544300000, 1.4545100000, 1.8679200000, 2.8312600000, 5.0621200000", \
                        "2.3411500000, 2.4349400000, 2.6277500000, 2.9793500000, 3.5770800000, 4.5903400000, 6.8179400000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011596700, 0.0026896500, 0.0062381800, 0.0144684000, 0.0335570000, 0.0778298000");
                    values("0.0255782000, 0.0286022000, 0.0354852000, 0.0511867000, 0.0872204000, 0.1704400000, 0.3641060000", \
                        "0.0341121000, 0.0371961000, 0.0441527000, 0.0599722000, 0.0962189000, 0.1799100000, 0.3738560000", \
                        "0.0568842000, 0.0605936000, 0.0680793000, 0.0838453000, 0.1201450000, 0.2038740000, 0.3978890000", \
                        "0.0999517000, 0.1066980000, 0.1202650000, 0.1452690000, 0.1876490000, 0.2711630000, 0.4650340000", \
                        "0.1749150000, 0.1876200000, 0.2131510000, 0.2594040000, 0.3356480000, 0.4554710000, 0.6547260000", \
                        "0.2944840000, 0.3201460000, 0.3701700000, 0.4589280000, 0.6029250000, 0.8203750000, 1.1463600000", \
                        "0.4281640000, 0.4835300000, 0.5907830000, 0.7750410000, 1.0608900000, 1.4766500000, 2.0715600000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011596700, 0.0026896500, 0.0062381800, 0.0144684000, 0.0335570000, 0.0778298000");
                    values("0.2385170000, 0.2809210000, 0.3790990000, 0.6064060000, 1.1328900000, 2.3531200000, 5.1826200000", \
                        "0.2384700000, 0.2810470000, 0.3793570000, 0.6068150000, 1.1334100000, 2.3542000000, 5.1859500000", \
                        "0.2383260000, 0.2809860000, 0.3793620000, 0.6064110000, 1.1334200000, 2.3539800000, 5.1844800000", \
                        "0.2371570000, 0.2803970000, 0.3792470000, 0.6067640000, 1.1334600000, 2.3542200000, 5.1846000000", \
                        "0.2491470000, 0.2876370000, 0.3796840000, 0.6061020000, 1.1336700000, 2.3543300000, 5.1846100000", \
                        "0.3967680000, 0.4319900000, 0.5049860000, 0.6745120000, 1.1444300000, 2.3550100000, 5.1853700000", \
                        "0.7683010000, 0.8210530000, 0.9229160000, 1.1254500000, 1.5012500000, 2.4685800000, 5.1870500000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011596700, 0.0026896500, 0.0062381800, 0.0144684000, 0.0335570000, 0.0778298000");
                    values("0.0209177000, 0.0247785000, 0.0336622000, 0.0542066000, 0.1017680000, 0.2119730000, 0.4677950000", \
                        "0.0208431000, 0.0247157000, 0.0336506000, 0.0542548000, 0.1018430000, 0.2121060000, 0.4680320000", \
                        "0.0271581000, 0.0299586000, 0.0370314000, 0.0551641000, 0.1018340000, 0.2121270000, 0.4680470000", \
                        "0.0506131000, 0.0546334000, 0.0628972000, 0.0788814000, 0.1138450000, 0.2131490000, 0.4680640000", \
                        "0.1023180000, 0.1088220000, 0.1219670000, 0.1471340000, 0.1918330000, 0.2698280000, 0.4804570000", \
                        "0.2242150000, 0.2349960000, 0.2555800000, 0.2960380000, 0.3671770000, 0.4860710000, 0.6828430000", \
                        "0.5300680000, 0.5482220000, 0.5815260000, 0.6449980000, 0.7578150000, 0.9477380000, 1.2581500000");
                }
            }
        }
    }
}
