/* nor3_1 at tt_025C_1v80: written by tcl/char.tcl from ngspice runs on nor3_1.rc.spice (nor3_1); do not edit. */
library ("dulab_nor3_1__tt_025C_1v80") {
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
    cell ("nor3_1") {
        leakage_power () {
            value : 6.131945e-04;
            when : "!A&!B&!C";
        }
        leakage_power () {
            value : 2.707760e-03;
            when : "!A&!B&C";
        }
        leakage_power () {
            value : 1.258511e-04;
            when : "!A&B&!C";
        }
        leakage_power () {
            value : 2.700954e-03;
            when : "!A&B&C";
        }
        leakage_power () {
            value : 1.001262e-04;
            when : "A&!B&!C";
        }
        leakage_power () {
            value : 2.701227e-03;
            when : "A&!B&C";
        }
        leakage_power () {
            value : 1.220896e-04;
            when : "A&B&!C";
        }
        leakage_power () {
            value : 2.700674e-03;
            when : "A&B&C";
        }
        area : 6.2560000000;
        cell_footprint : "dulab__nor3";
        cell_leakage_power : 1.471484e-03;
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
            capacitance : 0.0025765611;
            rise_capacitance : 0.0025769500;
            fall_capacitance : 0.0025761722;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0030914280, -0.0031200480, -0.0031778460, -0.0032499000, -0.0033129180, -0.0033574140, -0.0033889140");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0030357720, 0.0030994200, 0.0031680360, 0.0032447700, 0.0033101280, 0.0033553620, 0.0033874560");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0027156806;
            rise_capacitance : 0.0027156389;
            fall_capacitance : 0.0027157222;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0031072320, -0.0031996800, -0.0032808780, -0.0033280380, -0.0033553440, -0.0033717060, -0.0033826500");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0032103000, 0.0032337000, 0.0032807700, 0.0033259680, 0.0033537780, 0.0033703740, 0.0033812280");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("C") {
            direction : "input";
            capacitance : 0.0026403528;
            rise_capacitance : 0.0026402667;
            fall_capacitance : 0.0026404389;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0014202072, -0.0014241564, -0.0014261724, -0.0014270148, -0.0014273784, -0.0014274900, -0.0014274630");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0014344830, 0.0014313276, 0.0014293584, 0.0014287284, 0.0014285754, 0.0014283900, 0.0014284764");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "!(A | B | C)";
            max_capacitance : 0.0417072835;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0168329880, 0.0178249248, 0.0199534626, 0.0244896966, 0.0342356760, 0.0552760020, 0.1007019000", \
                        "0.0166472460, 0.0176362848, 0.0197709426, 0.0243489366, 0.0341519760, 0.0552430620, 0.1007847000", \
                        "0.0164920860, 0.0174748248, 0.0195983226, 0.0241611966, 0.0339973560, 0.0551383020, 0.1007307000", \
                        "0.0163938420, 0.0173639448, 0.0194649426, 0.0240112566, 0.0338033160, 0.0549712620, 0.1006425000", \
                        "0.0163528560, 0.0173148048, 0.0193996026, 0.0238983966, 0.0336627360, 0.0547977420, 0.1005093000", \
                        "0.0163563300, 0.0173131848, 0.0193877226, 0.0238776966, 0.0336065760, 0.0546940620, 0.1003869000", \
                        "0.0166010580, 0.0175342248, 0.0195779826, 0.0240283566, 0.0337170960, 0.0547318620, 0.1003437000");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0022069260, 0.0012661128, -0.0007802874, -0.0052261434, -0.0148862160, -0.0358624620, -0.0813921300", \
                        "0.0021193560, 0.0011781648, -0.0008653554, -0.0052943814, -0.0149388120, -0.0358905960, -0.0814086540", \
                        "0.0020013840, 0.0010631448, -0.0009760554, -0.0054051534, -0.0150432120, -0.0359913780, -0.0815063940", \
                        "0.0018562680, 0.0009236988, -0.0011050974, -0.0055239354, -0.0151431480, -0.0360786420, -0.0815849820", \
                        "0.0017370000, 0.0008046648, -0.0012217194, -0.0056286954, -0.0152315640, -0.0361474380, -0.0816395400", \
                        "0.0018603180, 0.0009121788, -0.0011417274, -0.0055860714, -0.0152247060, -0.0361569420, -0.0816522660", \
                        "0.0027524520, 0.0017698788, -0.0003530394, -0.0049179834, -0.0147257100, -0.0358342740, -0.0814618980");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.1441090000, 0.1588380000, 0.1903450000, 0.2576010000, 0.4016980000, 0.7123240000, 1.3845200000", \
                        "0.1477920000, 0.1625690000, 0.1942570000, 0.2621390000, 0.4070160000, 0.7186150000, 1.3920600000", \
                        "0.1587550000, 0.1733920000, 0.2049180000, 0.2727200000, 0.4181700000, 0.7304310000, 1.4049000000", \
                        "0.1840490000, 0.1985180000, 0.2297340000, 0.2970270000, 0.4421380000, 0.7548290000, 1.4302200000", \
                        "0.2374720000, 0.2523530000, 0.2836080000, 0.3505510000, 0.4949720000, 0.8071900000, 1.4826400000", \
                        "0.3319340000, 0.3503080000, 0.3879810000, 0.4636920000, 0.6125040000, 0.9241560000, 1.5989500000", \
                        "0.4950060000, 0.5210150000, 0.5724560000, 0.6702380000, 0.8510490000, 1.1898800000, 1.8658700000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0235648000, 0.0261227000, 0.0314742000, 0.0424797000, 0.0649399000, 0.1112640000, 0.2091260000", \
                        "0.0287935000, 0.0312728000, 0.0365155000, 0.0474826000, 0.0699377000, 0.1164560000, 0.2147220000", \
                        "0.0413047000, 0.0437570000, 0.0486117000, 0.0590931000, 0.0812603000, 0.1276750000, 0.2259240000", \
                        "0.0612878000, 0.0648978000, 0.0720261000, 0.0852222000, 0.1081500000, 0.1540130000, 0.2521350000", \
                        "0.0865372000, 0.0920347000, 0.1028780000, 0.1230690000, 0.1580500000, 0.2149390000, 0.3131970000", \
                        "0.1104570000, 0.1189000000, 0.1357030000, 0.1671600000, 0.2218030000, 0.3104360000, 0.4474100000", \
                        "0.1103450000, 0.1234410000, 0.1497070000, 0.1990530000, 0.2853770000, 0.4255090000, 0.6406250000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.1295780000, 0.1485920000, 0.1898530000, 0.2792610000, 0.4729290000, 0.8926870000, 1.8031500000", \
                        "0.1296040000, 0.1486070000, 0.1898590000, 0.2796400000, 0.4732210000, 0.8937060000, 1.8058200000", \
                        "0.1296390000, 0.1486320000, 0.1898670000, 0.2796100000, 0.4734680000, 0.8933660000, 1.8051600000", \
                        "0.1298800000, 0.1487900000, 0.1899260000, 0.2792830000, 0.4733830000, 0.8936530000, 1.8050100000", \
                        "0.1382300000, 0.1558200000, 0.1946350000, 0.2809720000, 0.4732100000, 0.8936660000, 1.8050800000", \
                        "0.1728580000, 0.1901520000, 0.2274280000, 0.3068790000, 0.4865480000, 0.8949190000, 1.8045500000", \
                        "0.2546000000, 0.2730970000, 0.3110390000, 0.3936490000, 0.5651500000, 0.9410670000, 1.8129300000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0242703000, 0.0273021000, 0.0336670000, 0.0469238000, 0.0746219000, 0.1337140000, 0.2619230000", \
                        "0.0236883000, 0.0266114000, 0.0330296000, 0.0465211000, 0.0743930000, 0.1336870000, 0.2620110000", \
                        "0.0272856000, 0.0295821000, 0.0347529000, 0.0466217000, 0.0738583000, 0.1335220000, 0.2619440000", \
                        "0.0414309000, 0.0439030000, 0.0487713000, 0.0580167000, 0.0797077000, 0.1339470000, 0.2619800000", \
                        "0.0662322000, 0.0698971000, 0.0770869000, 0.0905091000, 0.1141410000, 0.1571360000, 0.2674460000", \
                        "0.1096250000, 0.1153890000, 0.1266000000, 0.1472030000, 0.1824880000, 0.2401320000, 0.3340710000", \
                        "0.1865580000, 0.1961750000, 0.2140520000, 0.2470200000, 0.3020170000, 0.3891760000, 0.5243260000");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0150213960, 0.0160132068, 0.0181432026, 0.0226801566, 0.0324254160, 0.0534756420, 0.0989739000", \
                        "0.0148284900, 0.0158202108, 0.0179453826, 0.0225145566, 0.0323087760, 0.0533825820, 0.0989019000", \
                        "0.0146476980, 0.0156297348, 0.0177407226, 0.0223089966, 0.0321348960, 0.0532677420, 0.0988389000", \
                        "0.0145245600, 0.0154948968, 0.0175817826, 0.0221401566, 0.0319248360, 0.0530872020, 0.0987381000", \
                        "0.0144411480, 0.0154048068, 0.0174820626, 0.0219912966, 0.0317550960, 0.0528856020, 0.0985905000", \
                        "0.0144267840, 0.0153817668, 0.0174511026, 0.0219385566, 0.0316640160, 0.0527425020, 0.0984231000", \
                        "0.0148752540, 0.0157958928, 0.0178091226, 0.0222063966, 0.0318369960, 0.0528028020, 0.0983673000");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0009495414, 0.0000073602, -0.0020413782, -0.0064948050, -0.0161600742, -0.0371622240, -0.0827074800", \
                        "0.0009153018, -0.0000224334, -0.0020581596, -0.0064973934, -0.0161503200, -0.0371254140, -0.0826769880", \
                        "0.0007972218, -0.0001299060, -0.0021529656, -0.0065691396, -0.0161978940, -0.0371556900, -0.0826963380", \
                        "0.0005848974, -0.0003317544, -0.0023323950, -0.0067123260, -0.0162970830, -0.0372167406, -0.0827315460", \
                        "0.0003739248, -0.0005445036, -0.0025424172, -0.0069053544, -0.0164492784, -0.0373167018, -0.0827895852", \
                        "0.0004490352, -0.0004950594, -0.0025375662, -0.0069578406, -0.0165452598, -0.0374096754, -0.0828508086", \
                        "0.0013399020, 0.0003526128, -0.0017750034, -0.0063421434, -0.0161370720, -0.0371997018, -0.0827549280");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.1346040000, 0.1493490000, 0.1808670000, 0.2480900000, 0.3920510000, 0.7024130000, 1.3741600000", \
                        "0.1373580000, 0.1521370000, 0.1839470000, 0.2516270000, 0.3964350000, 0.7077900000, 1.3812100000", \
                        "0.1476370000, 0.1622670000, 0.1939220000, 0.2615590000, 0.4067280000, 0.7189440000, 1.3929800000", \
                        "0.1734880000, 0.1879530000, 0.2192220000, 0.2863660000, 0.4313620000, 0.7439750000, 1.4188400000", \
                        "0.2313910000, 0.2469030000, 0.2785370000, 0.3454660000, 0.4898410000, 0.8017500000, 1.4769300000", \
                        "0.3345640000, 0.3552890000, 0.3966800000, 0.4765110000, 0.6269010000, 0.9387600000, 1.6132700000", \
                        "0.5102650000, 0.5411220000, 0.6017960000, 0.7138020000, 0.9101740000, 1.2560400000, 1.9311900000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0244164000, 0.0267552000, 0.0316455000, 0.0417801000, 0.0629062000, 0.1076710000, 0.2040170000", \
                        "0.0294354000, 0.0317519000, 0.0366735000, 0.0468336000, 0.0680608000, 0.1130830000, 0.2098540000", \
                        "0.0411509000, 0.0435382000, 0.0482341000, 0.0582227000, 0.0794139000, 0.1244450000, 0.2212280000", \
                        "0.0589403000, 0.0625848000, 0.0697733000, 0.0830201000, 0.1059400000, 0.1508100000, 0.2475430000", \
                        "0.0796581000, 0.0853754000, 0.0966746000, 0.1175100000, 0.1532700000, 0.2109110000, 0.3086130000", \
                        "0.0954490000, 0.1044930000, 0.1223830000, 0.1554930000, 0.2122300000, 0.3029050000, 0.4414220000", \
                        "0.0815682000, 0.0958857000, 0.1242810000, 0.1770340000, 0.2675500000, 0.4118800000, 0.6303140000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.1295600000, 0.1485770000, 0.1898490000, 0.2792640000, 0.4729280000, 0.8926890000, 1.8031500000", \
                        "0.1295790000, 0.1485920000, 0.1901110000, 0.2794550000, 0.4736220000, 0.8939130000, 1.8050400000", \
                        "0.1296070000, 0.1486090000, 0.1901390000, 0.2796220000, 0.4732120000, 0.8934220000, 1.8052100000", \
                        "0.1300170000, 0.1488760000, 0.1901310000, 0.2792870000, 0.4734500000, 0.8934180000, 1.8050400000", \
                        "0.1432180000, 0.1600420000, 0.1978700000, 0.2820830000, 0.4736640000, 0.8932340000, 1.8056100000", \
                        "0.1924640000, 0.2092400000, 0.2453170000, 0.3179680000, 0.4901840000, 0.8939300000, 1.8050300000", \
                        "0.2904610000, 0.3107030000, 0.3519890000, 0.4344650000, 0.5982140000, 0.9520450000, 1.8119000000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0216730000, 0.0243605000, 0.0300933000, 0.0424719000, 0.0693930000, 0.1281750000, 0.2561460000", \
                        "0.0210849000, 0.0238679000, 0.0297695000, 0.0423214000, 0.0693747000, 0.1281920000, 0.2562190000", \
                        "0.0243595000, 0.0265304000, 0.0314088000, 0.0427577000, 0.0692446000, 0.1282450000, 0.2562650000", \
                        "0.0375470000, 0.0400923000, 0.0451330000, 0.0546354000, 0.0757632000, 0.1291620000, 0.2562210000", \
                        "0.0614466000, 0.0652515000, 0.0727399000, 0.0865504000, 0.1107440000, 0.1535550000, 0.2623920000", \
                        "0.1042170000, 0.1102100000, 0.1218940000, 0.1430710000, 0.1788520000, 0.2370310000, 0.3308000000", \
                        "0.1808540000, 0.1906530000, 0.2094920000, 0.2431970000, 0.2986810000, 0.3859930000, 0.5208030000");
                }
            }
            internal_power () {
                related_pin : "C";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0129549060, 0.0139517208, 0.0160858026, 0.0206231166, 0.0303642360, 0.0513824220, 0.0968535000", \
                        "0.0127170360, 0.0137120688, 0.0158561226, 0.0204375366, 0.0302306760, 0.0513007020, 0.0968031000", \
                        "0.0124944120, 0.0134770608, 0.0156104226, 0.0201986766, 0.0300402360, 0.0511775820, 0.0967437000", \
                        "0.0123674040, 0.0133301808, 0.0154297026, 0.0199977966, 0.0298006560, 0.0509788620, 0.0966375000", \
                        "0.0124017480, 0.0133503048, 0.0154120626, 0.0198968166, 0.0296402760, 0.0507697020, 0.0964719000", \
                        "0.0127483920, 0.0136798848, 0.0157016826, 0.0201081366, 0.0297412560, 0.0507245220, 0.0963459000", \
                        "0.0138320460, 0.0147292668, 0.0166866426, 0.0209924766, 0.0304610760, 0.0512207820, 0.0965781000");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("-0.0010764234, -0.0019946538, -0.0040133232, -0.0084352529, -0.0180831134, -0.0390654106, -0.0846330066", \
                        "-0.0011387862, -0.0020389770, -0.0040286898, -0.0084152596, -0.0180348521, -0.0390043276, -0.0845710780", \
                        "-0.0012777984, -0.0021602970, -0.0041175234, -0.0084564504, -0.0180229642, -0.0389515848, -0.0844936970", \
                        "-0.0014837580, -0.0023635206, -0.0043035534, -0.0086006502, -0.0181025496, -0.0389679029, -0.0844662184", \
                        "-0.0016567830, -0.0025587504, -0.0045250740, -0.0088254504, -0.0182850894, -0.0390785391, -0.0845104345", \
                        "-0.0015002424, -0.0024506298, -0.0044982810, -0.0089064378, -0.0184456242, -0.0392326362, -0.0846065659", \
                        "-0.0004361922, -0.0014537682, -0.0036315756, -0.0082575470, -0.0180819067, -0.0391121294, -0.0845908882");
                }
            }
            timing () {
                related_pin : "C";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0992522000, 0.1140590000, 0.1456240000, 0.2128030000, 0.3565550000, 0.6665600000, 1.3378400000", \
                        "0.1010940000, 0.1160590000, 0.1479140000, 0.2157540000, 0.3604380000, 0.6715410000, 1.3445000000", \
                        "0.1100990000, 0.1248480000, 0.1565490000, 0.2244890000, 0.3697990000, 0.6818380000, 1.3552800000", \
                        "0.1364280000, 0.1507620000, 0.1818630000, 0.2490710000, 0.3941520000, 0.7066100000, 1.3812100000", \
                        "0.2010820000, 0.2165060000, 0.2465040000, 0.3120610000, 0.4557720000, 0.7673460000, 1.4418800000", \
                        "0.3096230000, 0.3321690000, 0.3767030000, 0.4586510000, 0.6047530000, 0.9135500000, 1.5861600000", \
                        "0.4885850000, 0.5212480000, 0.5864200000, 0.7068500000, 0.9164420000, 1.2611600000, 1.9277700000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0209546000, 0.0231361000, 0.0277666000, 0.0376039000, 0.0586177000, 0.1038880000, 0.2020460000", \
                        "0.0258953000, 0.0281201000, 0.0328142000, 0.0427497000, 0.0639244000, 0.1094970000, 0.2081250000", \
                        "0.0362378000, 0.0389989000, 0.0442631000, 0.0541810000, 0.0754078000, 0.1210210000, 0.2196780000", \
                        "0.0496635000, 0.0540120000, 0.0622970000, 0.0771497000, 0.1018810000, 0.1474320000, 0.2460730000", \
                        "0.0629493000, 0.0698748000, 0.0832083000, 0.1068900000, 0.1459470000, 0.2067220000, 0.3070140000", \
                        "0.0663285000, 0.0774546000, 0.0987419000, 0.1367320000, 0.1990030000, 0.2950020000, 0.4386710000", \
                        "0.0319501000, 0.0496994000, 0.0838406000, 0.1446130000, 0.2443870000, 0.3978260000, 0.6244410000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.1288180000, 0.1481100000, 0.1896700000, 0.2792490000, 0.4729460000, 0.8927300000, 1.8032100000", \
                        "0.1284850000, 0.1479660000, 0.1897400000, 0.2795240000, 0.4736040000, 0.8938810000, 1.8050700000", \
                        "0.1275160000, 0.1473110000, 0.1894230000, 0.2795540000, 0.4735930000, 0.8938680000, 1.8053100000", \
                        "0.1260190000, 0.1450790000, 0.1874410000, 0.2789040000, 0.4734890000, 0.8939010000, 1.8056900000", \
                        "0.1470060000, 0.1629470000, 0.1984380000, 0.2806210000, 0.4729520000, 0.8937530000, 1.8054900000", \
                        "0.2031750000, 0.2229560000, 0.2612720000, 0.3323230000, 0.4949980000, 0.8939100000, 1.8059500000", \
                        "0.2983740000, 0.3251500000, 0.3764150000, 0.4709940000, 0.6414350000, 0.9738180000, 1.8126000000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0165052000, 0.0193115000, 0.0253467000, 0.0384260000, 0.0667250000, 0.1280660000, 0.2611840000", \
                        "0.0165552000, 0.0192041000, 0.0252874000, 0.0384072000, 0.0667660000, 0.1281540000, 0.2613530000", \
                        "0.0216667000, 0.0235856000, 0.0283493000, 0.0396609000, 0.0666902000, 0.1281520000, 0.2613760000", \
                        "0.0348288000, 0.0376411000, 0.0431112000, 0.0533206000, 0.0746860000, 0.1294260000, 0.2613440000", \
                        "0.0588231000, 0.0629087000, 0.0707264000, 0.0852067000, 0.1104830000, 0.1552460000, 0.2678420000", \
                        "0.1023880000, 0.1086010000, 0.1206300000, 0.1422230000, 0.1787770000, 0.2385870000, 0.3370480000", \
                        "0.1819690000, 0.1920330000, 0.2108720000, 0.2444010000, 0.2999130000, 0.3880960000, 0.5260560000");
                }
            }
        }
    }
}
