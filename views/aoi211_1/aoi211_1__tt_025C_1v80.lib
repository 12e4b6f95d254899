/* aoi211_1 at tt_025C_1v80: written by tcl/char.tcl from ngspice runs on aoi211_1.rc.spice (aoi211_1); do not edit. */
library ("dulab_aoi211_1__tt_025C_1v80") {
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
    cell ("aoi211_1") {
        leakage_power () {
            value : 4.270715e-04;
            when : "!A1&!A2&!B1&!C1";
        }
        leakage_power () {
            value : 2.708228e-03;
            when : "!A1&!A2&!B1&C1";
        }
        leakage_power () {
            value : 1.261113e-04;
            when : "!A1&!A2&B1&!C1";
        }
        leakage_power () {
            value : 2.701261e-03;
            when : "!A1&!A2&B1&C1";
        }
        leakage_power () {
            value : 6.143669e-04;
            when : "!A1&A2&!B1&!C1";
        }
        leakage_power () {
            value : 2.708228e-03;
            when : "!A1&A2&!B1&C1";
        }
        leakage_power () {
            value : 1.261004e-04;
            when : "!A1&A2&B1&!C1";
        }
        leakage_power () {
            value : 2.701261e-03;
            when : "!A1&A2&B1&C1";
        }
        leakage_power () {
            value : 5.665722e-04;
            when : "A1&!A2&!B1&!C1";
        }
        leakage_power () {
            value : 2.708228e-03;
            when : "A1&!A2&!B1&C1";
        }
        leakage_power () {
            value : 1.261100e-04;
            when : "A1&!A2&B1&!C1";
        }
        leakage_power () {
            value : 2.701261e-03;
            when : "A1&!A2&B1&C1";
        }
        leakage_power () {
            value : 1.725054e-04;
            when : "A1&A2&!B1&!C1";
        }
        leakage_power () {
            value : 2.702692e-03;
            when : "A1&A2&!B1&C1";
        }
        leakage_power () {
            value : 1.231681e-04;
            when : "A1&A2&B1&!C1";
        }
        leakage_power () {
            value : 2.701101e-03;
            when : "A1&A2&B1&C1";
        }
        area : 7.5072000000;
        cell_footprint : "dulab__aoi211";
        cell_leakage_power : 1.494642e-03;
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
            capacitance : 0.0025758306;
            rise_capacitance : 0.0025767667;
            fall_capacitance : 0.0025748944;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0030342240, -0.0030165300, -0.0030086460, -0.0030011040, -0.0029897460, -0.0029719260, -0.0029470860");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0040014180, 0.0040192920, 0.0040247460, 0.0040267080, 0.0040273560, 0.0040265460, 0.0040252140");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("A2") {
            direction : "input";
            capacitance : 0.0024672028;
            rise_capacitance : 0.0024789111;
            fall_capacitance : 0.0024554944;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0034845480, -0.0034692120, -0.0034647840, -0.0034628580, -0.0034621920, -0.0034617600, -0.0034615440");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0034421220, 0.0034484760, 0.0034531380, 0.0034561620, 0.0034577640, 0.0034583940, 0.0034588440");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("B1") {
            direction : "input";
            capacitance : 0.0025522889;
            rise_capacitance : 0.0025526167;
            fall_capacitance : 0.0025519611;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0030999240, -0.0032083380, -0.0032854500, -0.0033262380, -0.0033496380, -0.0033645780, -0.0033751440");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0032090220, 0.0032398020, 0.0032850000, 0.0033241680, 0.0033478200, 0.0033627420, 0.0033733080");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("C1") {
            direction : "input";
            capacitance : 0.0025559361;
            rise_capacitance : 0.0025558500;
            fall_capacitance : 0.0025560222;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0014415462, -0.0014445252, -0.0014460984, -0.0014467788, -0.0014469408, -0.0014468256, -0.0014469534");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0014528304, 0.0014504292, 0.0014486940, 0.0014482152, 0.0014481504, 0.0014482368, 0.0014481054");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "!((A1 & A2) | B1 | C1)";
            max_capacitance : 0.0385186308;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                related_pin : "A1";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010684900, 0.0022833300, 0.0048794200, 0.0104272000, 0.0222826000, 0.0476174000");
                    values("0.0180959400, 0.0190592262, 0.0210911454, 0.0253766196, 0.0344361960, 0.0536824080, 0.0946591920", \
                        "0.0179202600, 0.0188936262, 0.0209494854, 0.0252776196, 0.0343985760, 0.0536975280, 0.0946842120", \
                        "0.0176994000, 0.0186686262, 0.0207273654, 0.0250790796, 0.0342558360, 0.0536356080, 0.0947274120", \
                        "0.0175266000, 0.0184798062, 0.0205122654, 0.0248382396, 0.0340196760, 0.0534610080, 0.0946476720", \
                        "0.0174529800, 0.0183923262, 0.0203974254, 0.0246753396, 0.0337962960, 0.0532192680, 0.0944959320", \
                        "0.0174540600, 0.0183856662, 0.0203749254, 0.0246209796, 0.0336827160, 0.0530223480, 0.0942795720", \
                        "0.0176419800, 0.0185586462, 0.0205221654, 0.0247280796, 0.0337313160, 0.0529852680, 0.0941370120");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010684900, 0.0022833300, 0.0048794200, 0.0104272000, 0.0222826000, 0.0476174000");
                    values("0.0036993600, 0.0027863262, 0.0008293914, -0.0033523704, -0.0123160500, -0.0314917380, -0.0724569660", \
                        "0.0036201240, 0.0027064602, 0.0007534854, -0.0034254144, -0.0123671880, -0.0315075060, -0.0724879440", \
                        "0.0034977060, 0.0025864182, 0.0006366654, -0.0035374104, -0.0124754040, -0.0316114560, -0.0725679180", \
                        "0.0033482160, 0.0024407622, 0.0004992174, -0.0036634644, -0.0125871480, -0.0317117880, -0.0726584400", \
                        "0.0032171400, 0.0023109462, 0.0003730194, -0.0037803744, -0.0126885780, -0.0317941200, -0.0727252200", \
                        "0.0033007860, 0.0023820822, 0.0004213314, -0.0037625364, -0.0126991620, -0.0318188880, -0.0727519140", \
                        "0.0040884480, 0.0031392162, 0.0011194794, -0.0031671684, -0.0122514480, -0.0315282960, -0.0725832720");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010684900, 0.0022833300, 0.0048794200, 0.0104272000, 0.0222826000, 0.0476174000");
                    values("0.1627260000, 0.1772540000, 0.2077810000, 0.2718330000, 0.4067990000, 0.6930170000, 1.3026200000", \
                        "0.1663070000, 0.1809740000, 0.2118240000, 0.2764510000, 0.4121700000, 0.6990950000, 1.3091700000", \
                        "0.1768050000, 0.1914100000, 0.2222770000, 0.2872250000, 0.4237100000, 0.7116110000, 1.3226200000", \
                        "0.2024200000, 0.2168080000, 0.2473200000, 0.3119240000, 0.4485290000, 0.7373320000, 1.3496300000", \
                        "0.2578490000, 0.2722210000, 0.3024490000, 0.3663850000, 0.5021450000, 0.7906740000, 1.4037900000", \
                        "0.3585730000, 0.3759420000, 0.4113300000, 0.4819250000, 0.6205300000, 0.9079310000, 1.5203700000", \
                        "0.5310620000, 0.5551300000, 0.6026490000, 0.6928940000, 0.8604690000, 1.1729400000, 1.7866800000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010684900, 0.0022833300, 0.0048794200, 0.0104272000, 0.0222826000, 0.0476174000");
                    values("0.0416606000, 0.0457810000, 0.0542529000, 0.0713844000, 0.1058070000, 0.1757700000, 0.3212270000", \
                        "0.0461870000, 0.0502696000, 0.0586884000, 0.0757685000, 0.1101770000, 0.1802020000, 0.3256350000", \
                        "0.0572056000, 0.0611277000, 0.0693318000, 0.0862057000, 0.1205020000, 0.1905440000, 0.3361520000", \
                        "0.0825604000, 0.0868504000, 0.0953265000, 0.1114070000, 0.1449740000, 0.2148110000, 0.3604740000", \
                        "0.1179290000, 0.1242360000, 0.1366840000, 0.1600210000, 0.2011300000, 0.2718050000, 0.4170410000", \
                        "0.1567050000, 0.1661590000, 0.1849130000, 0.2202460000, 0.2825390000, 0.3856560000, 0.5491840000", \
                        "0.1784300000, 0.1927590000, 0.2212090000, 0.2751790000, 0.3709890000, 0.5297850000, 0.7788640000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010684900, 0.0022833300, 0.0048794200, 0.0104272000, 0.0222826000, 0.0476174000");
                    values("0.1444010000, 0.1629030000, 0.2025050000, 0.2871900000, 0.4680760000, 0.8543290000, 1.6794100000", \
                        "0.1444260000, 0.1629200000, 0.2025110000, 0.2871900000, 0.4680790000, 0.8543280000, 1.6794000000", \
                        "0.1444700000, 0.1629520000, 0.2025270000, 0.2871950000, 0.4680790000, 0.8543310000, 1.6794100000", \
                        "0.1446500000, 0.1630790000, 0.2025880000, 0.2872100000, 0.4680850000, 0.8543340000, 1.6794100000", \
                        "0.1507730000, 0.1681350000, 0.2057950000, 0.2880530000, 0.4681280000, 0.8543440000, 1.6794200000", \
                        "0.1837860000, 0.2005860000, 0.2363620000, 0.3112040000, 0.4797130000, 0.8553430000, 1.6794200000", \
                        "0.2646320000, 0.2820650000, 0.3187410000, 0.3955970000, 0.5565040000, 0.9013840000, 1.6889200000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010684900, 0.0022833300, 0.0048794200, 0.0104272000, 0.0222826000, 0.0476174000");
                    values("0.0494496000, 0.0540577000, 0.0637319000, 0.0839579000, 0.1263080000, 0.2161190000, 0.4085790000", \
                        "0.0485844000, 0.0533172000, 0.0631440000, 0.0835436000, 0.1260640000, 0.2160330000, 0.4085740000", \
                        "0.0477932000, 0.0522403000, 0.0617939000, 0.0824957000, 0.1256170000, 0.2159010000, 0.4085560000", \
                        "0.0579891000, 0.0614062000, 0.0690844000, 0.0863479000, 0.1257780000, 0.2155180000, 0.4085300000", \
                        "0.0856454000, 0.0902686000, 0.0994151000, 0.1169830000, 0.1497390000, 0.2252380000, 0.4083650000", \
                        "0.1356420000, 0.1423590000, 0.1555160000, 0.1799980000, 0.2235330000, 0.2990870000, 0.4487450000", \
                        "0.2227710000, 0.2332800000, 0.2537570000, 0.2912410000, 0.3556820000, 0.4612260000, 0.6335480000");
                }
            }
            internal_power () {
                related_pin : "A2";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010684900, 0.0022833300, 0.0048794200, 0.0104272000, 0.0222826000, 0.0476174000");
                    values("0.0207223200, 0.0216587862, 0.0236485854, 0.0278858196, 0.0369039960, 0.0561102480, 0.0970315920", \
                        "0.0206307000, 0.0215729262, 0.0235753254, 0.0278307396, 0.0368809560, 0.0561206880, 0.0970274520", \
                        "0.0205200000, 0.0214643862, 0.0234761454, 0.0277472196, 0.0368244360, 0.0561089880, 0.0970942320", \
                        "0.0204318000, 0.0213715062, 0.0233794854, 0.0276469596, 0.0367324560, 0.0560522880, 0.0971010720", \
                        "0.0204069600, 0.0213391062, 0.0233337654, 0.0275837796, 0.0366496560, 0.0559739880, 0.0971032320", \
                        "0.0204418800, 0.0213700662, 0.0233523054, 0.0275855796, 0.0366226560, 0.0559149480, 0.0970735320", \
                        "0.0206290800, 0.0215482662, 0.0235146654, 0.0277211196, 0.0367189560, 0.0559554480, 0.0970657920");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010684900, 0.0022833300, 0.0048794200, 0.0104272000, 0.0222826000, 0.0476174000");
                    values("0.0036511380, 0.0027368982, 0.0007777854, -0.0034059204, -0.0123681060, -0.0315376020, -0.0725030640", \
                        "0.0035625600, 0.0026483922, 0.0006944454, -0.0034858944, -0.0124287300, -0.0315686700, -0.0725456700", \
                        "0.0034612020, 0.0025474662, 0.0005938434, -0.0035853624, -0.0125286120, -0.0316690020, -0.0726295320", \
                        "0.0033550380, 0.0024431202, 0.0004934214, -0.0036798624, -0.0126171360, -0.0317537640, -0.0727086060", \
                        "0.0032549580, 0.0023452722, 0.0004009734, -0.0037640304, -0.0126899820, -0.0318147480, -0.0727619940", \
                        "0.0032566320, 0.0023427522, 0.0003897594, -0.0037853784, -0.0127179720, -0.0318427020, -0.0727863660", \
                        "0.0036989640, 0.0027667782, 0.0007791714, -0.0034542144, -0.0124675560, -0.0316758960, -0.0726849900");
                }
            }
            timing () {
                related_pin : "A2";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010684900, 0.0022833300, 0.0048794200, 0.0104272000, 0.0222826000, 0.0476174000");
                    values("0.1998690000, 0.2146570000, 0.2459550000, 0.3121830000, 0.4525240000, 0.7507200000, 1.3862500000", \
                        "0.2044840000, 0.2193540000, 0.2508280000, 0.3172960000, 0.4579510000, 0.7565180000, 1.3922800000", \
                        "0.2163000000, 0.2312010000, 0.2627850000, 0.3294850000, 0.4705290000, 0.7695840000, 1.4059000000", \
                        "0.2425370000, 0.2573810000, 0.2889270000, 0.3556030000, 0.4968390000, 0.7964040000, 1.4334400000", \
                        "0.2976670000, 0.3124190000, 0.3437910000, 0.4102300000, 0.5512060000, 0.8507850000, 1.4882900000", \
                        "0.4043020000, 0.4210480000, 0.4557010000, 0.5262310000, 0.6679950000, 0.9671330000, 1.6044100000", \
                        "0.5915220000, 0.6132290000, 0.6572210000, 0.7437680000, 0.9100950000, 1.2282200000, 1.8659800000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010684900, 0.0022833300, 0.0048794200, 0.0104272000, 0.0222826000, 0.0476174000");
                    values("0.0465411000, 0.0506211000, 0.0590351000, 0.0761050000, 0.1104810000, 0.1804200000, 0.3258740000", \
                        "0.0509501000, 0.0550128000, 0.0634032000, 0.0804388000, 0.1148250000, 0.1848470000, 0.3302520000", \
                        "0.0602964000, 0.0642901000, 0.0725827000, 0.0895361000, 0.1238890000, 0.1939840000, 0.3397110000", \
                        "0.0808051000, 0.0850363000, 0.0936152000, 0.1104980000, 0.1445690000, 0.2146690000, 0.3605030000", \
                        "0.1141460000, 0.1196750000, 0.1306480000, 0.1515600000, 0.1902590000, 0.2622220000, 0.4083950000", \
                        "0.1549300000, 0.1632250000, 0.1796130000, 0.2104470000, 0.2648590000, 0.3570190000, 0.5171910000", \
                        "0.1831010000, 0.1959790000, 0.2216180000, 0.2698970000, 0.3547930000, 0.4943590000, 0.7143320000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010684900, 0.0022833300, 0.0048794200, 0.0104272000, 0.0222826000, 0.0476174000");
                    values("0.1784940000, 0.1979320000, 0.2394230000, 0.3279600000, 0.5168060000, 0.9197520000, 1.7801000000", \
                        "0.1784960000, 0.1979390000, 0.2394270000, 0.3279610000, 0.5168080000, 0.9197520000, 1.7801000000", \
                        "0.1784950000, 0.1979430000, 0.2394320000, 0.3279630000, 0.5168090000, 0.9197530000, 1.7801000000", \
                        "0.1785320000, 0.1979610000, 0.2394560000, 0.3279700000, 0.5168140000, 0.9197550000, 1.7801000000", \
                        "0.1818110000, 0.2005150000, 0.2408070000, 0.3282500000, 0.5168270000, 0.9197630000, 1.7801100000", \
                        "0.2098750000, 0.2277460000, 0.2651440000, 0.3462130000, 0.5252990000, 0.9201210000, 1.7801400000", \
                        "0.2851640000, 0.3036450000, 0.3425030000, 0.4237990000, 0.5936310000, 0.9596720000, 1.7872800000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010684900, 0.0022833300, 0.0048794200, 0.0104272000, 0.0222826000, 0.0476174000");
                    values("0.0490656000, 0.0536773000, 0.0633971000, 0.0836794000, 0.1261420000, 0.2160660000, 0.4085650000", \
                        "0.0485839000, 0.0532271000, 0.0630080000, 0.0833874000, 0.1259560000, 0.2159890000, 0.4085600000", \
                        "0.0482265000, 0.0527446000, 0.0623706000, 0.0828352000, 0.1256790000, 0.2159020000, 0.4085500000", \
                        "0.0538594000, 0.0577028000, 0.0662109000, 0.0849663000, 0.1259700000, 0.2156600000, 0.4085400000", \
                        "0.0740409000, 0.0781433000, 0.0866170000, 0.1040210000, 0.1398640000, 0.2215880000, 0.4087820000", \
                        "0.1154080000, 0.1207400000, 0.1314240000, 0.1522270000, 0.1917380000, 0.2684820000, 0.4331850000", \
                        "0.1921830000, 0.2000810000, 0.2157870000, 0.2452920000, 0.2981040000, 0.3900360000, 0.5570350000");
                }
            }
            internal_power () {
                related_pin : "B1";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010684900, 0.0022833300, 0.0048794200, 0.0104272000, 0.0222826000, 0.0476174000");
                    values("0.0185308200, 0.0194771862, 0.0214855254, 0.0257499396, 0.0347920560, 0.0540186480, 0.0949452120", \
                        "0.0183898800, 0.0193389462, 0.0213568254, 0.0256421196, 0.0347268960, 0.0540002880, 0.0949633920", \
                        "0.0182284200, 0.0191735262, 0.0211885254, 0.0254763396, 0.0345841560, 0.0538976880, 0.0948978720", \
                        "0.0181006200, 0.0190383462, 0.0210402054, 0.0253094796, 0.0344091960, 0.0537533280, 0.0948370320", \
                        "0.0180221400, 0.0189546462, 0.0209453454, 0.0251937396, 0.0342605160, 0.0535862880, 0.0947355120", \
                        "0.0180129600, 0.0189397062, 0.0209194254, 0.0251496396, 0.0341822160, 0.0534685680, 0.0946226520", \
                        "0.0184096800, 0.0193148262, 0.0212556654, 0.0254221596, 0.0343681560, 0.0535508280, 0.0946143720");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010684900, 0.0022833300, 0.0048794200, 0.0104272000, 0.0222826000, 0.0476174000");
                    values("0.0013169340, 0.0004006602, -0.0015609006, -0.0057595104, -0.0147320640, -0.0339316200, -0.0749287620", \
                        "0.0012994740, 0.0003878082, -0.0015664806, -0.0057531924, -0.0147174660, -0.0338997960, -0.0749343600", \
                        "0.0012238560, 0.0003198222, -0.0016198686, -0.0057853584, -0.0147274740, -0.0338896620, -0.0748950480", \
                        "0.0010592640, 0.0001646622, -0.0017574066, -0.0058917204, -0.0147963960, -0.0339233220, -0.0749001780", \
                        "0.0008728956, -0.0000228456, -0.0019409094, -0.0060611364, -0.0149289480, -0.0340071660, -0.0749444400", \
                        "0.0009352260, 0.0000181890, -0.0019371996, -0.0061058556, -0.0150110640, -0.0340898580, -0.0749994120", \
                        "0.0017827560, 0.0008259822, -0.0012059766, -0.0055078344, -0.0146006460, -0.0338642280, -0.0748887120");
                }
            }
            timing () {
                related_pin : "B1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010684900, 0.0022833300, 0.0048794200, 0.0104272000, 0.0222826000, 0.0476174000");
                    values("0.1828360000, 0.1977620000, 0.2293110000, 0.2958660000, 0.4364160000, 0.7345120000, 1.3696400000", \
                        "0.1862700000, 0.2012330000, 0.2329090000, 0.2997610000, 0.4408240000, 0.7395330000, 1.3751000000", \
                        "0.1966280000, 0.2115390000, 0.2431670000, 0.3100880000, 0.4515430000, 0.7509410000, 1.3873400000", \
                        "0.2220160000, 0.2368200000, 0.2682560000, 0.3349020000, 0.4762350000, 0.7759930000, 1.4132400000", \
                        "0.2812840000, 0.2960680000, 0.3274040000, 0.3937980000, 0.5346810000, 0.8340590000, 1.4715000000", \
                        "0.4014780000, 0.4195680000, 0.4564120000, 0.5295240000, 0.6717720000, 0.9710060000, 1.6080700000", \
                        "0.6112580000, 0.6370800000, 0.6886220000, 0.7867790000, 0.9657100000, 1.2888300000, 1.9266600000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010684900, 0.0022833300, 0.0048794200, 0.0104272000, 0.0222826000, 0.0476174000");
                    values("0.0253222000, 0.0275864000, 0.0322709000, 0.0418682000, 0.0615852000, 0.1026650000, 0.1896360000", \
                        "0.0303697000, 0.0326211000, 0.0372938000, 0.0469025000, 0.0666674000, 0.1078610000, 0.1948100000", \
                        "0.0422907000, 0.0445201000, 0.0489591000, 0.0584128000, 0.0781690000, 0.1194380000, 0.2066030000", \
                        "0.0610669000, 0.0644785000, 0.0711542000, 0.0834845000, 0.1048080000, 0.1459200000, 0.2331460000", \
                        "0.0834399000, 0.0887761000, 0.0992350000, 0.1185530000, 0.1517990000, 0.2055140000, 0.2943490000", \
                        "0.1019090000, 0.1103320000, 0.1268950000, 0.1575450000, 0.2102560000, 0.2947550000, 0.4238420000", \
                        "0.0925533000, 0.1058300000, 0.1321290000, 0.1808790000, 0.2649120000, 0.3994120000, 0.6031590000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010684900, 0.0022833300, 0.0048794200, 0.0104272000, 0.0222826000, 0.0476174000");
                    values("0.1784250000, 0.1978640000, 0.2393670000, 0.3279430000, 0.5168010000, 0.9197530000, 1.7801000000", \
                        "0.1784270000, 0.1978670000, 0.2393700000, 0.3279420000, 0.5168030000, 0.9197530000, 1.7801000000", \
                        "0.1784300000, 0.1978720000, 0.2393720000, 0.3279360000, 0.5168050000, 0.9197530000, 1.7801000000", \
                        "0.1785140000, 0.1979290000, 0.2394030000, 0.3279300000, 0.5168070000, 0.9197550000, 1.7801000000", \
                        "0.1849900000, 0.2032170000, 0.2425970000, 0.3284440000, 0.5168330000, 0.9197590000, 1.7801000000", \
                        "0.2290610000, 0.2461540000, 0.2800520000, 0.3559280000, 0.5289410000, 0.9200020000, 1.7801300000", \
                        "0.3299010000, 0.3495070000, 0.3894410000, 0.4691500000, 0.6279510000, 0.9720090000, 1.7863400000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010684900, 0.0022833300, 0.0048794200, 0.0104272000, 0.0222826000, 0.0476174000");
                    values("0.0287397000, 0.0313375000, 0.0368782000, 0.0486681000, 0.0738462000, 0.1277670000, 0.2431920000", \
                        "0.0281300000, 0.0308230000, 0.0365437000, 0.0485196000, 0.0738096000, 0.1277620000, 0.2432040000", \
                        "0.0311073000, 0.0332929000, 0.0381219000, 0.0489549000, 0.0735791000, 0.1277470000, 0.2432080000", \
                        "0.0463143000, 0.0483382000, 0.0524981000, 0.0607199000, 0.0805091000, 0.1289730000, 0.2431790000", \
                        "0.0754209000, 0.0783586000, 0.0842452000, 0.0956656000, 0.1165240000, 0.1547720000, 0.2511150000", \
                        "0.1273480000, 0.1318130000, 0.1407160000, 0.1576670000, 0.1880050000, 0.2393740000, 0.3239240000", \
                        "0.2198580000, 0.2269420000, 0.2409890000, 0.2674100000, 0.3137890000, 0.3903390000, 0.5119100000");
                }
            }
            internal_power () {
                related_pin : "C1";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010684900, 0.0022833300, 0.0048794200, 0.0104272000, 0.0222826000, 0.0476174000");
                    values("0.0165788640, 0.0175304862, 0.0195485454, 0.0238206996, 0.0328714560, 0.0520908480, 0.0929994120", \
                        "0.0163926720, 0.0173485062, 0.0193770054, 0.0236754396, 0.0327688560, 0.0520364880, 0.0929621520", \
                        "0.0161836380, 0.0171352062, 0.0191617254, 0.0234675396, 0.0325951560, 0.0519265080, 0.0929320920", \
                        "0.0160300440, 0.0169701462, 0.0189770454, 0.0232574796, 0.0323748360, 0.0517439880, 0.0928491120", \
                        "0.0160247700, 0.0169508862, 0.0189311454, 0.0231665796, 0.0322229160, 0.0515526480, 0.0927184320", \
                        "0.0163203840, 0.0172293462, 0.0191761254, 0.0233519796, 0.0323134560, 0.0515283480, 0.0926361720", \
                        "0.0173116800, 0.0181954062, 0.0200943054, 0.0241833996, 0.0330019560, 0.0520105680, 0.0928908720");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010684900, 0.0022833300, 0.0048794200, 0.0104272000, 0.0222826000, 0.0476174000");
                    values("-0.0004361184, -0.0013335300, -0.0032695272, -0.0074414376, -0.0163989666, -0.0355795272, -0.0765899820", \
                        "-0.0004874292, -0.0013702518, -0.0032820822, -0.0074218788, -0.0163509300, -0.0355149594, -0.0765269568", \
                        "-0.0006079752, -0.0014781600, -0.0033623784, -0.0074608758, -0.0163428300, -0.0354698226, -0.0764643960", \
                        "-0.0007919197, -0.0016575842, -0.0035276882, -0.0075893760, -0.0164159316, -0.0354856302, -0.0764372610", \
                        "-0.0009621355, -0.0018433031, -0.0037310765, -0.0077953203, -0.0165854268, -0.0355907898, -0.0764821800", \
                        "-0.0008438161, -0.0017636519, -0.0037188743, -0.0078724739, -0.0167312578, -0.0357368940, -0.0765788490", \
                        "0.0001331910, -0.0008453556, -0.0029117682, -0.0072541926, -0.0163667466, -0.0356006070, -0.0765542034");
                }
            }
            timing () {
                related_pin : "C1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010684900, 0.0022833300, 0.0048794200, 0.0104272000, 0.0222826000, 0.0476174000");
                    values("0.1479940000, 0.1629890000, 0.1946320000, 0.2612690000, 0.4017710000, 0.6996850000, 1.3345200000", \
                        "0.1504080000, 0.1654620000, 0.1972780000, 0.2642950000, 0.4054300000, 0.7040460000, 1.3393300000", \
                        "0.1593810000, 0.1743690000, 0.2061370000, 0.2732660000, 0.4149050000, 0.7143810000, 1.3506000000", \
                        "0.1848280000, 0.1996320000, 0.2310950000, 0.2978240000, 0.4392850000, 0.7391950000, 1.3764100000", \
                        "0.2491430000, 0.2633220000, 0.2941040000, 0.3600200000, 0.5004500000, 0.7995590000, 1.4368800000", \
                        "0.3820950000, 0.4009010000, 0.4384810000, 0.5101590000, 0.6482180000, 0.9450350000, 1.5804400000", \
                        "0.5962820000, 0.6238830000, 0.6791100000, 0.7841910000, 0.9719550000, 1.2904100000, 1.9204100000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010684900, 0.0022833300, 0.0048794200, 0.0104272000, 0.0222826000, 0.0476174000");
                    values("0.0216610000, 0.0237927000, 0.0282475000, 0.0375285000, 0.0569433000, 0.0979466000, 0.1853450000", \
                        "0.0266479000, 0.0287903000, 0.0332807000, 0.0426374000, 0.0621588000, 0.1033040000, 0.1906830000", \
                        "0.0375392000, 0.0400691000, 0.0448943000, 0.0541558000, 0.0737204000, 0.1149890000, 0.2026110000", \
                        "0.0523559000, 0.0563224000, 0.0639117000, 0.0775100000, 0.1002820000, 0.1415180000, 0.2292180000", \
                        "0.0680286000, 0.0743410000, 0.0864334000, 0.1080520000, 0.1439340000, 0.2001640000, 0.2903880000", \
                        "0.0753180000, 0.0853741000, 0.1046900000, 0.1392750000, 0.1965980000, 0.2855290000, 0.4183680000", \
                        "0.0475771000, 0.0636202000, 0.0943741000, 0.1496910000, 0.2413710000, 0.3833970000, 0.5935500000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010684900, 0.0022833300, 0.0048794200, 0.0104272000, 0.0222826000, 0.0476174000");
                    values("0.1780640000, 0.1976190000, 0.2392580000, 0.3279290000, 0.5168120000, 0.9197750000, 1.7801200000", \
                        "0.1779500000, 0.1975400000, 0.2392270000, 0.3279210000, 0.5168130000, 0.9197750000, 1.7801200000", \
                        "0.1776090000, 0.1973060000, 0.2391180000, 0.3278960000, 0.5168160000, 0.9197740000, 1.7801200000", \
                        "0.1751790000, 0.1956400000, 0.2383680000, 0.3277460000, 0.5168140000, 0.9197800000, 1.7801300000", \
                        "0.1836750000, 0.2013650000, 0.2400940000, 0.3259180000, 0.5165970000, 0.9197830000, 1.7801400000", \
                        "0.2409960000, 0.2590710000, 0.2933440000, 0.3648260000, 0.5303920000, 0.9188770000, 1.7801400000", \
                        "0.3464770000, 0.3700450000, 0.4167400000, 0.5050980000, 0.6655380000, 0.9906550000, 1.7854400000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010684900, 0.0022833300, 0.0048794200, 0.0104272000, 0.0222826000, 0.0476174000");
                    values("0.0230347000, 0.0258277000, 0.0316940000, 0.0439982000, 0.0698921000, 0.1248450000, 0.2420000000", \
                        "0.0230168000, 0.0257036000, 0.0316082000, 0.0439708000, 0.0698943000, 0.1248450000, 0.2419780000", \
                        "0.0277496000, 0.0298190000, 0.0345153000, 0.0452217000, 0.0698270000, 0.1248400000, 0.2419900000", \
                        "0.0441820000, 0.0462633000, 0.0505395000, 0.0588725000, 0.0781109000, 0.1265430000, 0.2420080000", \
                        "0.0740367000, 0.0768801000, 0.0827140000, 0.0941500000, 0.1153110000, 0.1538080000, 0.2505380000", \
                        "0.1277750000, 0.1319520000, 0.1404590000, 0.1570150000, 0.1871780000, 0.2388860000, 0.3246140000", \
                        "0.2247430000, 0.2310760000, 0.2440850000, 0.2691700000, 0.3144400000, 0.3905440000, 0.5127140000");
                }
            }
        }
    }
}
