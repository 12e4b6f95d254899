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
            value : 4.262320e-04;
            when : "!A1&!A2&!B1&!C1";
        }
        leakage_power () {
            value : 2.707760e-03;
            when : "!A1&!A2&!B1&C1";
        }
        leakage_power () {
            value : 1.256528e-04;
            when : "!A1&!A2&B1&!C1";
        }
        leakage_power () {
            value : 2.700793e-03;
            when : "!A1&!A2&B1&C1";
        }
        leakage_power () {
            value : 6.135274e-04;
            when : "!A1&A2&!B1&!C1";
        }
        leakage_power () {
            value : 2.707760e-03;
            when : "!A1&A2&!B1&C1";
        }
        leakage_power () {
            value : 1.256419e-04;
            when : "!A1&A2&B1&!C1";
        }
        leakage_power () {
            value : 2.700793e-03;
            when : "!A1&A2&B1&C1";
        }
        leakage_power () {
            value : 5.657327e-04;
            when : "A1&!A2&!B1&!C1";
        }
        leakage_power () {
            value : 2.707760e-03;
            when : "A1&!A2&!B1&C1";
        }
        leakage_power () {
            value : 1.256517e-04;
            when : "A1&!A2&B1&!C1";
        }
        leakage_power () {
            value : 2.700793e-03;
            when : "A1&!A2&B1&C1";
        }
        leakage_power () {
            value : 1.720470e-04;
            when : "A1&A2&!B1&!C1";
        }
        leakage_power () {
            value : 2.702224e-03;
            when : "A1&A2&!B1&C1";
        }
        leakage_power () {
            value : 1.227095e-04;
            when : "A1&A2&B1&!C1";
        }
        leakage_power () {
            value : 2.700651e-03;
            when : "A1&A2&B1&C1";
        }
        area : 7.5072000000;
        cell_footprint : "dulab__aoi211";
        cell_leakage_power : 1.494108e-03;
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
            capacitance : 0.0025758167;
            rise_capacitance : 0.0025767222;
            fall_capacitance : 0.0025749111;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0030340440, -0.0030163680, -0.0030085380, -0.0030009960, -0.0029896920, -0.0029718720, -0.0029470680");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0040013640, 0.0040192740, 0.0040246920, 0.0040266720, 0.0040273200, 0.0040265280, 0.0040251960");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("A2") {
            direction : "input";
            capacitance : 0.0024672278;
            rise_capacitance : 0.0024789278;
            fall_capacitance : 0.0024555278;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0034845300, -0.0034692120, -0.0034648200, -0.0034628580, -0.0034621920, -0.0034617600, -0.0034615440");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0034420860, 0.0034484220, 0.0034531560, 0.0034561620, 0.0034577640, 0.0034584120, 0.0034588620");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("B1") {
            direction : "input";
            capacitance : 0.0025553750;
            rise_capacitance : 0.0025556278;
            fall_capacitance : 0.0025551222;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0030989700, -0.0032075100, -0.0032846940, -0.0033256620, -0.0033491700, -0.0033641820, -0.0033748380");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0032076900, 0.0032387400, 0.0032841720, 0.0033235740, 0.0033473340, 0.0033623640, 0.0033730020");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("C1") {
            direction : "input";
            capacitance : 0.0026093778;
            rise_capacitance : 0.0026092833;
            fall_capacitance : 0.0026094722;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0014333256, -0.0014365044, -0.0014381226, -0.0014388300, -0.0014390298, -0.0014389074, -0.0014390730");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0014450418, 0.0014425866, 0.0014408190, 0.0014403186, 0.0014402376, 0.0014402592, 0.0014401422");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "!((A1 & A2) | B1 | C1)";
            max_capacitance : 0.0388158121;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                related_pin : "A1";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010684900, 0.0022833300, 0.0048794200, 0.0104272000, 0.0222826000, 0.0476174000");
                    values("0.0176407200, 0.0186065262, 0.0206416854, 0.0249298596, 0.0339910560, 0.0532406880, 0.0942266520", \
                        "0.0174531600, 0.0184333662, 0.0204919254, 0.0248270796, 0.0339483960, 0.0532561680, 0.0942702120", \
                        "0.0172278000, 0.0181966662, 0.0202629654, 0.0246121596, 0.0337890960, 0.0531618480, 0.0942406920", \
                        "0.0170618940, 0.0180080262, 0.0200502054, 0.0243792396, 0.0335424960, 0.0529694280, 0.0941348520", \
                        "0.0169956720, 0.0179356662, 0.0199418454, 0.0242030196, 0.0333158760, 0.0527197680, 0.0939661920", \
                        "0.0170007840, 0.0179329662, 0.0199229454, 0.0241617996, 0.0332156160, 0.0525403080, 0.0937730520", \
                        "0.0171977400, 0.0181082862, 0.0200759454, 0.0242809596, 0.0332971560, 0.0525395880, 0.0936438120");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010684900, 0.0022833300, 0.0048794200, 0.0104272000, 0.0222826000, 0.0476174000");
                    values("0.0030028680, 0.0020896902, 0.0001324134, -0.0040491324, -0.0130131540, -0.0321890040, -0.0731554920", \
                        "0.0029234880, 0.0020181042, 0.0000567954, -0.0041121144, -0.0130529160, -0.0321883560, -0.0731406060", \
                        "0.0027995400, 0.0018907002, -0.0000608166, -0.0042303564, -0.0131661900, -0.0323001000, -0.0732509820", \
                        "0.0026462340, 0.0017394822, -0.0002011806, -0.0043621524, -0.0132834600, -0.0324048060, -0.0733479120", \
                        "0.0025125480, 0.0016071822, -0.0003295926, -0.0044793144, -0.0133851780, -0.0324885420, -0.0734187600", \
                        "0.0026036100, 0.0016844562, -0.0002769786, -0.0044588484, -0.0133937820, -0.0325119240, -0.0734432400", \
                        "0.0034106220, 0.0024600582, 0.0004371354, -0.0038537064, -0.0129386700, -0.0322180560, -0.0732738780");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010684900, 0.0022833300, 0.0048794200, 0.0104272000, 0.0222826000, 0.0476174000");
                    values("0.1542090000, 0.1687330000, 0.1992390000, 0.2632300000, 0.3981000000, 0.6841940000, 1.2936100000", \
                        "0.1576270000, 0.1724030000, 0.2031700000, 0.2679300000, 0.4036910000, 0.6907950000, 1.3014200000", \
                        "0.1680630000, 0.1827800000, 0.2135290000, 0.2785840000, 0.4150950000, 0.7031460000, 1.3146200000", \
                        "0.1937800000, 0.2082160000, 0.2386100000, 0.3031570000, 0.4398550000, 0.7286700000, 1.3413500000", \
                        "0.2490940000, 0.2635770000, 0.2938310000, 0.3577330000, 0.4934930000, 0.7820950000, 1.3955900000", \
                        "0.3477440000, 0.3654520000, 0.4013540000, 0.4727970000, 0.6120460000, 0.8998590000, 1.5123100000", \
                        "0.5155610000, 0.5404220000, 0.5893470000, 0.6811940000, 0.8507940000, 1.1650000000, 1.7793200000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010684900, 0.0022833300, 0.0048794200, 0.0104272000, 0.0222826000, 0.0476174000");
                    values("0.0395943000, 0.0437404000, 0.0522456000, 0.0694111000, 0.1038470000, 0.1737990000, 0.3192330000", \
                        "0.0441490000, 0.0482957000, 0.0566940000, 0.0738540000, 0.1083130000, 0.1784370000, 0.3241960000", \
                        "0.0552824000, 0.0592115000, 0.0673826000, 0.0842769000, 0.1185940000, 0.1886710000, 0.3344280000", \
                        "0.0802269000, 0.0846243000, 0.0933047000, 0.1095370000, 0.1430570000, 0.2128880000, 0.3585980000", \
                        "0.1142770000, 0.1207630000, 0.1335230000, 0.1572850000, 0.1989100000, 0.2698910000, 0.4151280000", \
                        "0.1509930000, 0.1607160000, 0.1799410000, 0.2159240000, 0.2790540000, 0.3830330000, 0.5472840000", \
                        "0.1695730000, 0.1842390000, 0.2134540000, 0.2684630000, 0.3655030000, 0.5256270000, 0.7758670000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010684900, 0.0022833300, 0.0048794200, 0.0104272000, 0.0222826000, 0.0476174000");
                    values("0.1327120000, 0.1512510000, 0.1909020000, 0.2756140000, 0.4564220000, 0.8423640000, 1.6666900000", \
                        "0.1327480000, 0.1514310000, 0.1909100000, 0.2759640000, 0.4571010000, 0.8434290000, 1.6680600000", \
                        "0.1328070000, 0.1514720000, 0.1909300000, 0.2759810000, 0.4568950000, 0.8433220000, 1.6687200000", \
                        "0.1330500000, 0.1516400000, 0.1910110000, 0.2756480000, 0.4568280000, 0.8429040000, 1.6683400000", \
                        "0.1399720000, 0.1572420000, 0.1947670000, 0.2767940000, 0.4569080000, 0.8432160000, 1.6680300000", \
                        "0.1732850000, 0.1901510000, 0.2259930000, 0.3014120000, 0.4690890000, 0.8445880000, 1.6692200000", \
                        "0.2539440000, 0.2721230000, 0.3083360000, 0.3853650000, 0.5478090000, 0.8917440000, 1.6785300000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010684900, 0.0022833300, 0.0048794200, 0.0104272000, 0.0222826000, 0.0476174000");
                    values("0.0462054000, 0.0508741000, 0.0606475000, 0.0809825000, 0.1234150000, 0.2132880000, 0.4057960000", \
                        "0.0453289000, 0.0501532000, 0.0600560000, 0.0806416000, 0.1232530000, 0.2133460000, 0.4059170000", \
                        "0.0448325000, 0.0492915000, 0.0588298000, 0.0795645000, 0.1227970000, 0.2132150000, 0.4060250000", \
                        "0.0557206000, 0.0590612000, 0.0666256000, 0.0837814000, 0.1231540000, 0.2127610000, 0.4058610000", \
                        "0.0824952000, 0.0872732000, 0.0966896000, 0.1146840000, 0.1477490000, 0.2229700000, 0.4058660000", \
                        "0.1311210000, 0.1380950000, 0.1516790000, 0.1767980000, 0.2212870000, 0.2973100000, 0.4471490000", \
                        "0.2157150000, 0.2268720000, 0.2478650000, 0.2863520000, 0.3520540000, 0.4591310000, 0.6324210000");
                }
            }
            internal_power () {
                related_pin : "A2";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010684900, 0.0022833300, 0.0048794200, 0.0104272000, 0.0222826000, 0.0476174000");
                    values("0.0202757400, 0.0212120262, 0.0232032654, 0.0274406796, 0.0364599360, 0.0556705080, 0.0966033720", \
                        "0.0201803400, 0.0211213062, 0.0231274854, 0.0273796596, 0.0364271760, 0.0556739280, 0.0966098520", \
                        "0.0200658600, 0.0210034062, 0.0230250654, 0.0272822796, 0.0363521160, 0.0556247880, 0.0966001320", \
                        "0.0199776600, 0.0209071062, 0.0229267854, 0.0271958796, 0.0362505960, 0.0555542280, 0.0965823120", \
                        "0.0199557000, 0.0208882062, 0.0228825054, 0.0271107396, 0.0361670760, 0.0554717880, 0.0965580120", \
                        "0.0199918800, 0.0209202462, 0.0229030254, 0.0271271196, 0.0361553760, 0.0554217480, 0.0965436120", \
                        "0.0201835800, 0.0210957462, 0.0230684454, 0.0272723796, 0.0362736360, 0.0554986080, 0.0965697120");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010684900, 0.0022833300, 0.0048794200, 0.0104272000, 0.0222826000, 0.0476174000");
                    values("0.0029539980, 0.0020396502, 0.0000805194, -0.0041033124, -0.0130657320, -0.0322357320, -0.0732023100", \
                        "0.0028660680, 0.0019588662, -0.0000021546, -0.0041721624, -0.0131140980, -0.0322511940, -0.0732042720", \
                        "0.0027639000, 0.0018529182, -0.0001030086, -0.0042770124, -0.0132198300, -0.0323569440, -0.0733104180", \
                        "0.0026557020, 0.0017455122, -0.0002049966, -0.0043775064, -0.0133114320, -0.0324455580, -0.0733972320", \
                        "0.0025525800, 0.0016434162, -0.0002999826, -0.0044614404, -0.0133862040, -0.0325080360, -0.0734542560", \
                        "0.0025558200, 0.0016420482, -0.0003107106, -0.0044833824, -0.0134141040, -0.0325365660, -0.0734781240", \
                        "0.0030092580, 0.0020773422, 0.0000873774, -0.0041451984, -0.0131584140, -0.0323673840, -0.0733756680");
                }
            }
            timing () {
                related_pin : "A2";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010684900, 0.0022833300, 0.0048794200, 0.0104272000, 0.0222826000, 0.0476174000");
                    values("0.1909850000, 0.2057560000, 0.2370330000, 0.3032000000, 0.4434490000, 0.7415250000, 1.3768800000", \
                        "0.1955500000, 0.2104080000, 0.2418750000, 0.3083270000, 0.4489890000, 0.7476730000, 1.3838200000", \
                        "0.2073110000, 0.2221900000, 0.2537840000, 0.3204400000, 0.4614840000, 0.7605770000, 1.3970800000", \
                        "0.2335540000, 0.2483640000, 0.2799090000, 0.3465420000, 0.4877020000, 0.7872990000, 1.4243300000", \
                        "0.2887210000, 0.3034690000, 0.3348070000, 0.4011330000, 0.5420710000, 0.8416500000, 1.4792900000", \
                        "0.3939270000, 0.4108730000, 0.4458540000, 0.5170130000, 0.6591790000, 0.9582770000, 1.5957100000", \
                        "0.5777550000, 0.5999750000, 0.6447700000, 0.7326210000, 0.9003640000, 1.2198200000, 1.8579700000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010684900, 0.0022833300, 0.0048794200, 0.0104272000, 0.0222826000, 0.0476174000");
                    values("0.0444856000, 0.0485874000, 0.0570298000, 0.0741303000, 0.1085200000, 0.1784470000, 0.3238780000", \
                        "0.0489116000, 0.0530006000, 0.0614071000, 0.0784862000, 0.1129070000, 0.1830190000, 0.3287780000", \
                        "0.0583253000, 0.0623291000, 0.0706172000, 0.0875887000, 0.1219500000, 0.1920500000, 0.3378180000", \
                        "0.0786321000, 0.0829298000, 0.0915877000, 0.1085850000, 0.1426720000, 0.2127480000, 0.3585760000", \
                        "0.1111030000, 0.1167700000, 0.1279660000, 0.1491700000, 0.1881680000, 0.2603890000, 0.4065720000", \
                        "0.1500970000, 0.1586170000, 0.1754040000, 0.2067810000, 0.2618720000, 0.3546390000, 0.5153820000", \
                        "0.1752730000, 0.1884210000, 0.2148250000, 0.2639010000, 0.3499370000, 0.4906520000, 0.7115920000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010684900, 0.0022833300, 0.0048794200, 0.0104272000, 0.0222826000, 0.0476174000");
                    values("0.1663380000, 0.1858070000, 0.2273270000, 0.3158700000, 0.5046330000, 0.9072760000, 1.7668900000", \
                        "0.1663430000, 0.1858530000, 0.2273300000, 0.3160990000, 0.5048810000, 0.9083220000, 1.7688200000", \
                        "0.1663440000, 0.1858690000, 0.2273380000, 0.3162270000, 0.5052060000, 0.9082330000, 1.7679400000", \
                        "0.1664000000, 0.1860110000, 0.2273660000, 0.3158830000, 0.5051820000, 0.9077850000, 1.7678200000", \
                        "0.1702040000, 0.1888670000, 0.2290650000, 0.3165300000, 0.5049440000, 0.9077710000, 1.7683700000", \
                        "0.1987560000, 0.2166990000, 0.2543710000, 0.3355570000, 0.5140590000, 0.9086650000, 1.7683300000", \
                        "0.2737590000, 0.2932350000, 0.3314880000, 0.4140210000, 0.5840770000, 0.9497090000, 1.7758800000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010684900, 0.0022833300, 0.0048794200, 0.0104272000, 0.0222826000, 0.0476174000");
                    values("0.0457949000, 0.0504717000, 0.0602974000, 0.0807069000, 0.1232470000, 0.2132340000, 0.4057880000", \
                        "0.0453108000, 0.0500639000, 0.0599047000, 0.0804595000, 0.1231300000, 0.2133000000, 0.4059240000", \
                        "0.0451119000, 0.0497293000, 0.0593487000, 0.0799412000, 0.1228570000, 0.2131620000, 0.4059460000", \
                        "0.0512570000, 0.0550710000, 0.0635103000, 0.0821937000, 0.1232620000, 0.2129760000, 0.4059150000", \
                        "0.0712477000, 0.0754062000, 0.0839899000, 0.1015880000, 0.1375740000, 0.2191290000, 0.4063720000", \
                        "0.1118640000, 0.1173080000, 0.1282410000, 0.1495770000, 0.1893050000, 0.2663810000, 0.4311110000", \
                        "0.1869510000, 0.1951750000, 0.2112120000, 0.2419030000, 0.2956650000, 0.3882770000, 0.5559650000");
                }
            }
            internal_power () {
                related_pin : "B1";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010684900, 0.0022833300, 0.0048794200, 0.0104272000, 0.0222826000, 0.0476174000");
                    values("0.0180871200, 0.0190342062, 0.0210506454, 0.0253128996, 0.0343515960, 0.0535826880, 0.0945238320", \
                        "0.0179404200, 0.0188957862, 0.0208994454, 0.0251804196, 0.0342502560, 0.0534995280, 0.0944255520", \
                        "0.0177746400, 0.0187247862, 0.0207253854, 0.0250101396, 0.0341062560, 0.0534068280, 0.0943758720", \
                        "0.0176477400, 0.0185883462, 0.0205756254, 0.0248589396, 0.0339246360, 0.0532509480, 0.0942981120", \
                        "0.0175708800, 0.0185041062, 0.0204856254, 0.0247287996, 0.0337804560, 0.0530831880, 0.0941994720", \
                        "0.0175640400, 0.0184907862, 0.0204618654, 0.0246908196, 0.0337172760, 0.0529717680, 0.0940848120", \
                        "0.0179740800, 0.0188777862, 0.0208087254, 0.0249728796, 0.0339039360, 0.0530729280, 0.0940889520");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010684900, 0.0022833300, 0.0048794200, 0.0104272000, 0.0222826000, 0.0476174000");
                    values("0.0006200496, -0.0002961540, -0.0022573890, -0.0064559034, -0.0154292436, -0.0346290552, -0.0756289080", \
                        "0.0006002712, -0.0003111588, -0.0022594212, -0.0064437642, -0.0154055052, -0.0345829860, -0.0755929098", \
                        "0.0005185494, -0.0003838104, -0.0023201460, -0.0064831302, -0.0154230534, -0.0345821202, -0.0755823924", \
                        "0.0003449682, -0.0005472576, -0.0024645942, -0.0065954808, -0.0154951398, -0.0346182876, -0.0755936154", \
                        "0.0001580544, -0.0007362774, -0.0026510544, -0.0067667094, -0.0156295206, -0.0347052006, -0.0756395352", \
                        "0.0002347596, -0.0006829866, -0.0026384274, -0.0068075226, -0.0157106124, -0.0347865984, -0.0756937692", \
                        "0.0011077740, 0.0001490382, -0.0018859986, -0.0061935822, -0.0152918100, -0.0345584988, -0.0755824374");
                }
            }
            timing () {
                related_pin : "B1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010684900, 0.0022833300, 0.0048794200, 0.0104272000, 0.0222826000, 0.0476174000");
                    values("0.1740030000, 0.1889220000, 0.2205440000, 0.2870050000, 0.4274050000, 0.7253740000, 1.3603200000", \
                        "0.1773500000, 0.1923820000, 0.2240280000, 0.2908650000, 0.4319160000, 0.7307060000, 1.3666200000", \
                        "0.1876500000, 0.2026120000, 0.2341990000, 0.3010900000, 0.4424810000, 0.7419430000, 1.3785800000", \
                        "0.2130600000, 0.2278780000, 0.2592700000, 0.3258560000, 0.4671280000, 0.7669440000, 1.4042300000", \
                        "0.2723010000, 0.2871000000, 0.3185280000, 0.3848680000, 0.5256820000, 0.8250680000, 1.4625300000", \
                        "0.3900990000, 0.4085540000, 0.4460990000, 0.5201160000, 0.6630200000, 0.9621660000, 1.5992900000", \
                        "0.5946610000, 0.6212430000, 0.6739890000, 0.7740430000, 0.9550990000, 1.2802300000, 1.9182100000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010684900, 0.0022833300, 0.0048794200, 0.0104272000, 0.0222826000, 0.0476174000");
                    values("0.0243311000, 0.0265831000, 0.0312379000, 0.0407867000, 0.0604390000, 0.1015200000, 0.1886760000", \
                        "0.0293937000, 0.0316246000, 0.0363048000, 0.0458752000, 0.0656158000, 0.1068690000, 0.1941710000", \
                        "0.0411833000, 0.0434764000, 0.0479440000, 0.0573438000, 0.0770440000, 0.1183090000, 0.2056160000", \
                        "0.0591511000, 0.0626637000, 0.0695008000, 0.0820709000, 0.1036620000, 0.1447320000, 0.2319930000", \
                        "0.0801861000, 0.0857022000, 0.0964471000, 0.1161910000, 0.1499240000, 0.2041120000, 0.2931180000", \
                        "0.0965504000, 0.1052610000, 0.1222760000, 0.1536450000, 0.2072030000, 0.2925020000, 0.4222620000", \
                        "0.0838717000, 0.0976197000, 0.1245780000, 0.1745330000, 0.2599550000, 0.3957900000, 0.6006290000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010684900, 0.0022833300, 0.0048794200, 0.0104272000, 0.0222826000, 0.0476174000");
                    values("0.1662670000, 0.1857360000, 0.2273190000, 0.3158680000, 0.5046330000, 0.9072760000, 1.7668800000", \
                        "0.1662750000, 0.1857920000, 0.2273780000, 0.3162090000, 0.5051040000, 0.9079540000, 1.7689400000", \
                        "0.1662800000, 0.1857880000, 0.2274620000, 0.3160830000, 0.5049160000, 0.9081280000, 1.7687000000", \
                        "0.1663970000, 0.1858530000, 0.2275490000, 0.3158420000, 0.5050810000, 0.9079070000, 1.7682500000", \
                        "0.1737670000, 0.1919220000, 0.2312780000, 0.3166950000, 0.5051830000, 0.9081940000, 1.7689800000", \
                        "0.2184800000, 0.2357170000, 0.2706270000, 0.3460490000, 0.5181440000, 0.9085490000, 1.7679100000", \
                        "0.3178100000, 0.3377990000, 0.3794540000, 0.4595590000, 0.6189710000, 0.9624000000, 1.7752100000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010684900, 0.0022833300, 0.0048794200, 0.0104272000, 0.0222826000, 0.0476174000");
                    values("0.0268060000, 0.0294400000, 0.0350180000, 0.0468548000, 0.0720651000, 0.1259840000, 0.2414500000", \
                        "0.0262841000, 0.0289669000, 0.0346981000, 0.0466902000, 0.0720003000, 0.1260120000, 0.2415660000", \
                        "0.0295436000, 0.0317061000, 0.0364976000, 0.0472688000, 0.0718113000, 0.1259970000, 0.2415550000", \
                        "0.0447591000, 0.0468575000, 0.0510758000, 0.0594394000, 0.0790116000, 0.1272900000, 0.2415500000", \
                        "0.0733080000, 0.0763025000, 0.0823523000, 0.0939990000, 0.1151960000, 0.1534880000, 0.2497110000", \
                        "0.1241880000, 0.1287880000, 0.1379410000, 0.1552830000, 0.1860960000, 0.2379320000, 0.3226800000", \
                        "0.2148890000, 0.2222420000, 0.2367880000, 0.2638440000, 0.3110010000, 0.3882570000, 0.5105440000");
                }
            }
            internal_power () {
                related_pin : "C1";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010684900, 0.0022833300, 0.0048794200, 0.0104272000, 0.0222826000, 0.0476174000");
                    values("0.0161813700, 0.0171404262, 0.0191651454, 0.0234417996, 0.0324956160, 0.0517200480, 0.0926412120", \
                        "0.0159809940, 0.0169307262, 0.0189626454, 0.0232634196, 0.0323548560, 0.0516239280, 0.0925404120", \
                        "0.0157610700, 0.0167055462, 0.0187331454, 0.0230402196, 0.0321644160, 0.0514954080, 0.0924937920", \
                        "0.0156059820, 0.0165374262, 0.0185425254, 0.0228407796, 0.0319293360, 0.0512925480, 0.0923814720", \
                        "0.0156053340, 0.0165275262, 0.0185040054, 0.0227334996, 0.0317752560, 0.0510896880, 0.0922194720", \
                        "0.0159097320, 0.0168171462, 0.0187563654, 0.0229259196, 0.0318783960, 0.0510605280, 0.0921287520", \
                        "0.0169157340, 0.0177979662, 0.0196930854, 0.0237771396, 0.0325735560, 0.0515603880, 0.0923861520");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010684900, 0.0022833300, 0.0048794200, 0.0104272000, 0.0222826000, 0.0476174000");
                    values("-0.0011445570, -0.0020377350, -0.0039673764, -0.0081330030, -0.0170853642, -0.0362604800, -0.0772677068", \
                        "-0.0012108492, -0.0020863962, -0.0039893886, -0.0081205218, -0.0170447245, -0.0362089058, -0.0772279434", \
                        "-0.0013463262, -0.0022070610, -0.0040802400, -0.0081669312, -0.0170405991, -0.0361632875, -0.0771569299", \
                        "-0.0015393024, -0.0023978178, -0.0042572304, -0.0083052756, -0.0171186588, -0.0361807535, -0.0771303331", \
                        "-0.0017026812, -0.0025802892, -0.0044632350, -0.0085181364, -0.0172952298, -0.0362902680, -0.0771761356", \
                        "-0.0015601086, -0.0024810714, -0.0044385282, -0.0085924404, -0.0174461220, -0.0364422942, -0.0772761136", \
                        "-0.0005450796, -0.0015280182, -0.0036028814, -0.0079552294, -0.0170754228, -0.0363097242, -0.0772565560");
                }
            }
            timing () {
                related_pin : "C1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010684900, 0.0022833300, 0.0048794200, 0.0104272000, 0.0222826000, 0.0476174000");
                    values("0.1399730000, 0.1550510000, 0.1867580000, 0.2534060000, 0.3938720000, 0.6917290000, 1.3264200000", \
                        "0.1421750000, 0.1572930000, 0.1891770000, 0.2562620000, 0.3974950000, 0.6963820000, 1.3320900000", \
                        "0.1509890000, 0.1660190000, 0.1978220000, 0.2650070000, 0.4067360000, 0.7064650000, 1.3430000000", \
                        "0.1764340000, 0.1912430000, 0.2226980000, 0.2894020000, 0.4308950000, 0.7309570000, 1.3684600000", \
                        "0.2413450000, 0.2553280000, 0.2859090000, 0.3517200000, 0.4920420000, 0.7911900000, 1.4287800000", \
                        "0.3705540000, 0.3900190000, 0.4285560000, 0.5015820000, 0.6401060000, 0.9367490000, 1.5721300000", \
                        "0.5789610000, 0.6075640000, 0.6641520000, 0.7712770000, 0.9616420000, 1.2824600000, 1.9125100000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010684900, 0.0022833300, 0.0048794200, 0.0104272000, 0.0222826000, 0.0476174000");
                    values("0.0207207000, 0.0228223000, 0.0272258000, 0.0364184000, 0.0557475000, 0.0968160000, 0.1843210000", \
                        "0.0257018000, 0.0278320000, 0.0322862000, 0.0415681000, 0.0610299000, 0.1021780000, 0.1897790000", \
                        "0.0361861000, 0.0388036000, 0.0437860000, 0.0530438000, 0.0725238000, 0.1137220000, 0.2013530000", \
                        "0.0499820000, 0.0541108000, 0.0619638000, 0.0758913000, 0.0990016000, 0.1401920000, 0.2277990000", \
                        "0.0639831000, 0.0705737000, 0.0831320000, 0.1053490000, 0.1418520000, 0.1986020000, 0.2889220000", \
                        "0.0686313000, 0.0791357000, 0.0992103000, 0.1348130000, 0.1931910000, 0.2830310000, 0.4165140000", \
                        "0.0367953000, 0.0533799000, 0.0854567000, 0.1424270000, 0.2358810000, 0.3794100000, 0.5906720000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010684900, 0.0022833300, 0.0048794200, 0.0104272000, 0.0222826000, 0.0476174000");
                    values("0.1658160000, 0.1854760000, 0.2271800000, 0.3158500000, 0.5046480000, 0.9073040000, 1.7669200000", \
                        "0.1656710000, 0.1854810000, 0.2272180000, 0.3160060000, 0.5048490000, 0.9084270000, 1.7683200000", \
                        "0.1652460000, 0.1851930000, 0.2271710000, 0.3159510000, 0.5051780000, 0.9077930000, 1.7675300000", \
                        "0.1624300000, 0.1832190000, 0.2261610000, 0.3156100000, 0.5051600000, 0.9083250000, 1.7681800000", \
                        "0.1730010000, 0.1907130000, 0.2293600000, 0.3147660000, 0.5049520000, 0.9082830000, 1.7684000000", \
                        "0.2297380000, 0.2487430000, 0.2847040000, 0.3557030000, 0.5208190000, 0.9071940000, 1.7682100000", \
                        "0.3317110000, 0.3566530000, 0.4045340000, 0.4950390000, 0.6576130000, 0.9821530000, 1.7756800000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010684900, 0.0022833300, 0.0048794200, 0.0104272000, 0.0222826000, 0.0476174000");
                    values("0.0210273000, 0.0238546000, 0.0297606000, 0.0420690000, 0.0678778000, 0.1225870000, 0.2392210000", \
                        "0.0211209000, 0.0238142000, 0.0297049000, 0.0420249000, 0.0678378000, 0.1225850000, 0.2393410000", \
                        "0.0262489000, 0.0282927000, 0.0328889000, 0.0434594000, 0.0678315000, 0.1225830000, 0.2393240000", \
                        "0.0426253000, 0.0447085000, 0.0490402000, 0.0575528000, 0.0764624000, 0.1244420000, 0.2393410000", \
                        "0.0719351000, 0.0748468000, 0.0807737000, 0.0924098000, 0.1137670000, 0.1523690000, 0.2480650000", \
                        "0.1247470000, 0.1289980000, 0.1377110000, 0.1545610000, 0.1850720000, 0.2371430000, 0.3225950000", \
                        "0.2202030000, 0.2268050000, 0.2399830000, 0.2655940000, 0.3114640000, 0.3882020000, 0.5105730000");
                }
            }
        }
    }
}
