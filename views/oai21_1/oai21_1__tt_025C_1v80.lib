/* oai21_1 at tt_025C_1v80: written by tcl/char.tcl from ngspice runs on oai21_1.rc.spice (oai21_1); do not edit. */
library ("dulab_oai21_1__tt_025C_1v80") {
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
    cell ("oai21_1") {
        leakage_power () {
            value : 3.138941e-05;
            when : "!A1&!A2&!B1";
        }
        leakage_power () {
            value : 3.080503e-04;
            when : "!A1&!A2&B1";
        }
        leakage_power () {
            value : 2.048859e-04;
            when : "!A1&A2&!B1";
        }
        leakage_power () {
            value : 5.413737e-03;
            when : "!A1&A2&B1";
        }
        leakage_power () {
            value : 2.048859e-04;
            when : "A1&!A2&!B1";
        }
        leakage_power () {
            value : 2.831548e-03;
            when : "A1&!A2&B1";
        }
        leakage_power () {
            value : 2.048859e-04;
            when : "A1&A2&!B1";
        }
        leakage_power () {
            value : 5.406709e-03;
            when : "A1&A2&B1";
        }
        area : 6.2560000000;
        cell_footprint : "dulab__oai21";
        cell_leakage_power : 1.825761e-03;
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
            capacitance : 0.0024561917;
            rise_capacitance : 0.0024686944;
            fall_capacitance : 0.0024436889;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0035638380, -0.0035466120, -0.0035420040, -0.0035399700, -0.0035391960, -0.0035387820, -0.0035385480");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0035042220, 0.0035243820, 0.0035308260, 0.0035339760, 0.0035357400, 0.0035362620, 0.0035364780");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("A2") {
            direction : "input";
            capacitance : 0.0025348861;
            rise_capacitance : 0.0025470500;
            fall_capacitance : 0.0025227222;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0034975260, -0.0034927020, -0.0034909200, -0.0034903620, -0.0034903080, -0.0034905600, -0.0034906320");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0034747740, 0.0034843860, 0.0034864380, 0.0034876620, 0.0034883640, 0.0034884180, 0.0034884360");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("B1") {
            direction : "input";
            capacitance : 0.0026502167;
            rise_capacitance : 0.0026514556;
            fall_capacitance : 0.0026489778;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0013111956, -0.0012877884, -0.0012752586, -0.0012604248, -0.0012364416, -0.0011970018, -0.0011418372");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0041986980, 0.0042170940, 0.0042228900, 0.0042252840, 0.0042258960, 0.0042249060, 0.0042235740");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "!((A1 | A2) & B1)";
            max_capacitance : 0.0635499990;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                related_pin : "A1";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011663900, 0.0027209200, 0.0063473000, 0.0148068000, 0.0345410000, 0.0805764000");
                    values("0.0160699500, 0.0171616482, 0.0196989696, 0.0256064940, 0.0393459840, 0.0713494800, 0.1459372320", \
                        "0.0159599700, 0.0170599482, 0.0196192296, 0.0255406140, 0.0392921640, 0.0712980000, 0.1458850320", \
                        "0.0158323140, 0.0169357482, 0.0194975496, 0.0254416140, 0.0392217840, 0.0712481400, 0.1458436320", \
                        "0.0157287060, 0.0168275682, 0.0193796496, 0.0253370340, 0.0391258440, 0.0711874800, 0.1457896320", \
                        "0.0156733920, 0.0167665482, 0.0193186296, 0.0252437940, 0.0390322440, 0.0711055800, 0.1457446320", \
                        "0.0157138200, 0.0167993082, 0.0193319496, 0.0252320940, 0.0390036240, 0.0710474400, 0.1457068320", \
                        "0.0162639180, 0.0173160882, 0.0197776296, 0.0255789540, 0.0392219640, 0.0711597600, 0.1457392320");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011663900, 0.0027209200, 0.0063473000, 0.0148068000, 0.0345410000, 0.0805764000");
                    values("0.0010230120, -0.0000525438, -0.0025696044, -0.0084423600, -0.0221475420, -0.0541219680, -0.1287001980", \
                        "0.0009303210, -0.0001412622, -0.0026393976, -0.0084976470, -0.0221802300, -0.0541220940, -0.1286693460", \
                        "0.0008045532, -0.0002583828, -0.0027452664, -0.0085846374, -0.0222515640, -0.0541839402, -0.1287259380", \
                        "0.0006409710, -0.0004122756, -0.0028829106, -0.0086940342, -0.0223259616, -0.0542351682, -0.1287640584", \
                        "0.0004890240, -0.0005670252, -0.0030374298, -0.0088290756, -0.0224279118, -0.0542977254, -0.1288008108", \
                        "0.0004658688, -0.0006032196, -0.0030963456, -0.0089176554, -0.0225268614, -0.0543744954, -0.1288457568", \
                        "0.0009070686, -0.0001910304, -0.0027388350, -0.0086549760, -0.0223839342, -0.0543270456, -0.1288356444");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011663900, 0.0027209200, 0.0063473000, 0.0148068000, 0.0345410000, 0.0805764000");
                    values("0.1047730000, 0.1158980000, 0.1413790000, 0.1997570000, 0.3340500000, 0.6452450000, 1.3698400000", \
                        "0.1099480000, 0.1211420000, 0.1468080000, 0.2053670000, 0.3399760000, 0.6517520000, 1.3774700000", \
                        "0.1220770000, 0.1333090000, 0.1590420000, 0.2178150000, 0.3527070000, 0.6647380000, 1.3905100000", \
                        "0.1489300000, 0.1601300000, 0.1858190000, 0.2446010000, 0.3797330000, 0.6921260000, 1.4181600000", \
                        "0.2073560000, 0.2196980000, 0.2468580000, 0.3056170000, 0.4407670000, 0.7533990000, 1.4798500000", \
                        "0.3127580000, 0.3293250000, 0.3648140000, 0.4371180000, 0.5810890000, 0.8942960000, 1.6212400000", \
                        "0.4925640000, 0.5175540000, 0.5700790000, 0.6735180000, 0.8644830000, 1.2168100000, 1.9467500000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011663900, 0.0027209200, 0.0063473000, 0.0148068000, 0.0345410000, 0.0805764000");
                    values("0.0420600000, 0.0464743000, 0.0564001000, 0.0786926000, 0.1293800000, 0.2462670000, 0.5180430000", \
                        "0.0466657000, 0.0510936000, 0.0610823000, 0.0834099000, 0.1341690000, 0.2512370000, 0.5232910000", \
                        "0.0561247000, 0.0605721000, 0.0705655000, 0.0929575000, 0.1437710000, 0.2608740000, 0.5329620000", \
                        "0.0736821000, 0.0788006000, 0.0898618000, 0.1130440000, 0.1640940000, 0.2813150000, 0.5534730000", \
                        "0.0989561000, 0.1061830000, 0.1212600000, 0.1509810000, 0.2086720000, 0.3275200000, 0.6000030000", \
                        "0.1234390000, 0.1348470000, 0.1584470000, 0.2038340000, 0.2845600000, 0.4270520000, 0.7063620000", \
                        "0.1219570000, 0.1405240000, 0.1787960000, 0.2520070000, 0.3795440000, 0.5876940000, 0.9317970000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011663900, 0.0027209200, 0.0063473000, 0.0148068000, 0.0345410000, 0.0805764000");
                    values("0.0898705000, 0.1044940000, 0.1385430000, 0.2178330000, 0.4024090000, 0.8324320000, 1.8346400000", \
                        "0.0898700000, 0.1044930000, 0.1386000000, 0.2179250000, 0.4025040000, 0.8331600000, 1.8369800000", \
                        "0.0898728000, 0.1044990000, 0.1385930000, 0.2179090000, 0.4026960000, 0.8331480000, 1.8366600000", \
                        "0.0901927000, 0.1045790000, 0.1386100000, 0.2178120000, 0.4026560000, 0.8330110000, 1.8366400000", \
                        "0.1040440000, 0.1167300000, 0.1475350000, 0.2216420000, 0.4027020000, 0.8331310000, 1.8367000000", \
                        "0.1466480000, 0.1605090000, 0.1917450000, 0.2593370000, 0.4217900000, 0.8343430000, 1.8366400000", \
                        "0.2320860000, 0.2498690000, 0.2885610000, 0.3670020000, 0.5271110000, 0.8918590000, 1.8420800000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011663900, 0.0027209200, 0.0063473000, 0.0148068000, 0.0345410000, 0.0805764000");
                    values("0.0307881000, 0.0360447000, 0.0483393000, 0.0771479000, 0.1446130000, 0.3023440000, 0.6704500000", \
                        "0.0307562000, 0.0360284000, 0.0483459000, 0.0771788000, 0.1447230000, 0.3024570000, 0.6709080000", \
                        "0.0310515000, 0.0361769000, 0.0483581000, 0.0771745000, 0.1447220000, 0.3025750000, 0.6711500000", \
                        "0.0370503000, 0.0418535000, 0.0527951000, 0.0795123000, 0.1450610000, 0.3025820000, 0.6707900000", \
                        "0.0548635000, 0.0602325000, 0.0721717000, 0.0980297000, 0.1564780000, 0.3050180000, 0.6708450000", \
                        "0.0918822000, 0.0992191000, 0.1148680000, 0.1459740000, 0.2074470000, 0.3402730000, 0.6796950000", \
                        "0.1621890000, 0.1730620000, 0.1958180000, 0.2394950000, 0.3188360000, 0.4655960000, 0.7690720000");
                }
            }
            internal_power () {
                related_pin : "A2";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011663900, 0.0027209200, 0.0063473000, 0.0148068000, 0.0345410000, 0.0805764000");
                    values("0.0140493780, 0.0151485642, 0.0176971896, 0.0236155140, 0.0373555440, 0.0693599400, 0.1439410320", \
                        "0.0138797100, 0.0149874462, 0.0175582296, 0.0234990540, 0.0372608640, 0.0692643600, 0.1438222320", \
                        "0.0136820340, 0.0147914802, 0.0173746296, 0.0233460540, 0.0371535840, 0.0691941600, 0.1437898320", \
                        "0.0135426420, 0.0146395962, 0.0172057896, 0.0231874740, 0.0370049040, 0.0690948000, 0.1437358320", \
                        "0.0135660240, 0.0146460942, 0.0171804096, 0.0230922540, 0.0368767440, 0.0689691600, 0.1436458320", \
                        "0.0139258440, 0.0149859522, 0.0174712896, 0.0232891740, 0.0369566640, 0.0689306400, 0.1435540320", \
                        "0.0150835860, 0.0161098362, 0.0185179896, 0.0242064540, 0.0376536240, 0.0693298800, 0.1437070320");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011663900, 0.0027209200, 0.0063473000, 0.0148068000, 0.0345410000, 0.0805764000");
                    values("-0.0003674178, -0.0014161986, -0.0038965428, -0.0097368660, -0.0234135846, -0.0553572810, -0.1298735352", \
                        "-0.0004611006, -0.0014812146, -0.0039231288, -0.0097242696, -0.0233773524, -0.0553194036, -0.1298841246", \
                        "-0.0006717850, -0.0016666704, -0.0040580316, -0.0097954326, -0.0233945766, -0.0553018554, -0.1298484558", \
                        "-0.0009560563, -0.0019513899, -0.0043184263, -0.0099879732, -0.0235028862, -0.0553460832, -0.1298558952", \
                        "-0.0011765970, -0.0022021704, -0.0046075752, -0.0102798546, -0.0237241836, -0.0554717664, -0.1299134358", \
                        "-0.0011844324, -0.0022469688, -0.0047222676, -0.0104901066, -0.0239848196, -0.0556791588, -0.1300324392", \
                        "-0.0005803830, -0.0017040366, -0.0042953209, -0.0102424775, -0.0239523793, -0.0557960463, -0.1301562702");
                }
            }
            timing () {
                related_pin : "A2";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011663900, 0.0027209200, 0.0063473000, 0.0148068000, 0.0345410000, 0.0805764000");
                    values("0.0919388000, 0.1031310000, 0.1286900000, 0.1871250000, 0.3213920000, 0.6324770000, 1.3569000000", \
                        "0.0956753000, 0.1070150000, 0.1327990000, 0.1915150000, 0.3261850000, 0.6379020000, 1.3634300000", \
                        "0.1064450000, 0.1177930000, 0.1436830000, 0.2026900000, 0.3377630000, 0.6498260000, 1.3755800000", \
                        "0.1345080000, 0.1457330000, 0.1714510000, 0.2303490000, 0.3656820000, 0.6782080000, 1.4042200000", \
                        "0.2001760000, 0.2128150000, 0.2393660000, 0.2975470000, 0.4322470000, 0.7447160000, 1.4711300000", \
                        "0.3114110000, 0.3303200000, 0.3700670000, 0.4476490000, 0.5899970000, 0.9008070000, 1.6266300000", \
                        "0.4938480000, 0.5220440000, 0.5815460000, 0.6988100000, 0.9103030000, 1.2669700000, 1.9886900000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011663900, 0.0027209200, 0.0063473000, 0.0148068000, 0.0345410000, 0.0805764000");
                    values("0.0340372000, 0.0380526000, 0.0471518000, 0.0679126000, 0.1158540000, 0.2273810000, 0.4876200000", \
                        "0.0387704000, 0.0429044000, 0.0521442000, 0.0730671000, 0.1212150000, 0.2330390000, 0.4936280000", \
                        "0.0481133000, 0.0523655000, 0.0618073000, 0.0829487000, 0.1312660000, 0.2431850000, 0.5038150000", \
                        "0.0630037000, 0.0685855000, 0.0801324000, 0.1033360000, 0.1521600000, 0.2643410000, 0.5251180000", \
                        "0.0809412000, 0.0894477000, 0.1066330000, 0.1387350000, 0.1970720000, 0.3118760000, 0.5731890000", \
                        "0.0917956000, 0.1055710000, 0.1332560000, 0.1838950000, 0.2695440000, 0.4129490000, 0.6828810000", \
                        "0.0669342000, 0.0898405000, 0.1356270000, 0.2182320000, 0.3550600000, 0.5699750000, 0.9132210000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011663900, 0.0027209200, 0.0063473000, 0.0148068000, 0.0345410000, 0.0805764000");
                    values("0.0898725000, 0.1044960000, 0.1385450000, 0.2178390000, 0.4024200000, 0.8324340000, 1.8346400000", \
                        "0.0898710000, 0.1045550000, 0.1386170000, 0.2178910000, 0.4026420000, 0.8329740000, 1.8369600000", \
                        "0.0898601000, 0.1045400000, 0.1386000000, 0.2178970000, 0.4026870000, 0.8330390000, 1.8369600000", \
                        "0.0903798000, 0.1045210000, 0.1382670000, 0.2178150000, 0.4026620000, 0.8331810000, 1.8361000000", \
                        "0.1131480000, 0.1248750000, 0.1527540000, 0.2230710000, 0.4025360000, 0.8331850000, 1.8366800000", \
                        "0.1672500000, 0.1834990000, 0.2170730000, 0.2816760000, 0.4305020000, 0.8339620000, 1.8370400000", \
                        "0.2580420000, 0.2825700000, 0.3317730000, 0.4229300000, 0.5866420000, 0.9204300000, 1.8401700000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011663900, 0.0027209200, 0.0063473000, 0.0148068000, 0.0345410000, 0.0805764000");
                    values("0.0215916000, 0.0266449000, 0.0384863000, 0.0662079000, 0.1308530000, 0.2815760000, 0.6330500000", \
                        "0.0216137000, 0.0266585000, 0.0385107000, 0.0662603000, 0.1309320000, 0.2818690000, 0.6341350000", \
                        "0.0226026000, 0.0273169000, 0.0387660000, 0.0662625000, 0.1309340000, 0.2818170000, 0.6339840000", \
                        "0.0304283000, 0.0349388000, 0.0453156000, 0.0697798000, 0.1315470000, 0.2819450000, 0.6340260000", \
                        "0.0495020000, 0.0548905000, 0.0664815000, 0.0911451000, 0.1455870000, 0.2851990000, 0.6340610000", \
                        "0.0872357000, 0.0947854000, 0.1104410000, 0.1410850000, 0.2003290000, 0.3247570000, 0.6437330000", \
                        "0.1606510000, 0.1712850000, 0.1934860000, 0.2364930000, 0.3139450000, 0.4543790000, 0.7431410000");
                }
            }
            internal_power () {
                related_pin : "B1";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011663900, 0.0027209200, 0.0063473000, 0.0148068000, 0.0345410000, 0.0805764000");
                    values("0.0112930560, 0.0124849782, 0.0151521696, 0.0211554540, 0.0349237440, 0.0669198600, 0.1414876320", \
                        "0.0110505420, 0.0122485482, 0.0149601096, 0.0210517740, 0.0349154640, 0.0669432600, 0.1414894320", \
                        "0.0108134460, 0.0119811582, 0.0146638296, 0.0207909540, 0.0347500440, 0.0668709000, 0.1414606320", \
                        "0.0106971300, 0.0118168362, 0.0144240696, 0.0204993540, 0.0344683440, 0.0666871200, 0.1413634320", \
                        "0.0107872380, 0.0118689462, 0.0143997696, 0.0203357340, 0.0342017640, 0.0664129800, 0.1411816320", \
                        "0.0112768200, 0.0123139602, 0.0147633696, 0.0205634340, 0.0342064440, 0.0662320800, 0.1409458320", \
                        "0.0127366380, 0.0136988442, 0.0160179696, 0.0216067140, 0.0349732440, 0.0665893800, 0.1409908320");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011663900, 0.0027209200, 0.0063473000, 0.0148068000, 0.0345410000, 0.0805764000");
                    values("0.0011316600, 0.0000884682, -0.0023846904, -0.0082110780, -0.0219025080, -0.0538553880, -0.1283873760", \
                        "0.0010179000, -0.0000181818, -0.0024621624, -0.0082567800, -0.0218896920, -0.0538028280, -0.1283361300", \
                        "0.0008266464, -0.0002044170, -0.0026307054, -0.0083830320, -0.0219672720, -0.0538435620, -0.1283554980", \
                        "0.0006063354, -0.0004281264, -0.0028574496, -0.0085862988, -0.0221109120, -0.0539256240, -0.1283961960", \
                        "0.0004956174, -0.0005623290, -0.0030279078, -0.0087900498, -0.0223079526, -0.0540644220, -0.1284727500", \
                        "0.0007417872, -0.0003525678, -0.0028879524, -0.0087634818, -0.0224000910, -0.0542034900, -0.1285800480", \
                        "0.0019051200, 0.0007434342, -0.0019210824, -0.0080037900, -0.0219267720, -0.0540208440, -0.1285654680");
                }
            }
            timing () {
                related_pin : "B1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011663900, 0.0027209200, 0.0063473000, 0.0148068000, 0.0345410000, 0.0805764000");
                    values("0.0341457000, 0.0401143000, 0.0534291000, 0.0832804000, 0.1515650000, 0.3102020000, 0.6805730000", \
                        "0.0391529000, 0.0451279000, 0.0586449000, 0.0889008000, 0.1577260000, 0.3167200000, 0.6866720000", \
                        "0.0522365000, 0.0580293000, 0.0713570000, 0.1017180000, 0.1709310000, 0.3303100000, 0.7004710000", \
                        "0.0800346000, 0.0877226000, 0.1027830000, 0.1326880000, 0.2019120000, 0.3616730000, 0.7322130000", \
                        "0.1252440000, 0.1374040000, 0.1610880000, 0.2031320000, 0.2752450000, 0.4347740000, 0.8056180000", \
                        "0.1996400000, 0.2187780000, 0.2564020000, 0.3233040000, 0.4323040000, 0.6056740000, 0.9759300000", \
                        "0.3289540000, 0.3576190000, 0.4151030000, 0.5200950000, 0.6937530000, 0.9614260000, 1.3718500000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011663900, 0.0027209200, 0.0063473000, 0.0148068000, 0.0345410000, 0.0805764000");
                    values("0.0332254000, 0.0377511000, 0.0478174000, 0.0702205000, 0.1209230000, 0.2377150000, 0.5093870000", \
                        "0.0374450000, 0.0420084000, 0.0522086000, 0.0747703000, 0.1257090000, 0.2428820000, 0.5149930000", \
                        "0.0479042000, 0.0522629000, 0.0623809000, 0.0850482000, 0.1361370000, 0.2534270000, 0.5256080000", \
                        "0.0676092000, 0.0735767000, 0.0858585000, 0.1093010000, 0.1603670000, 0.2777820000, 0.5500630000", \
                        "0.0907474000, 0.0997971000, 0.1184880000, 0.1540380000, 0.2166440000, 0.3343910000, 0.6066030000", \
                        "0.1098770000, 0.1237470000, 0.1524620000, 0.2072540000, 0.3033190000, 0.4613950000, 0.7379400000", \
                        "0.1024620000, 0.1235650000, 0.1673560000, 0.2516160000, 0.4002030000, 0.6436920000, 1.0268500000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011663900, 0.0027209200, 0.0063473000, 0.0148068000, 0.0345410000, 0.0805764000");
                    values("0.0395388000, 0.0480288000, 0.0674358000, 0.1111110000, 0.2100820000, 0.4388590000, 0.9718570000", \
                        "0.0395100000, 0.0480304000, 0.0674368000, 0.1111420000, 0.2101760000, 0.4389040000, 0.9723180000", \
                        "0.0408469000, 0.0485311000, 0.0674452000, 0.1111660000, 0.2101590000, 0.4389050000, 0.9725340000", \
                        "0.0551843000, 0.0605567000, 0.0751344000, 0.1131040000, 0.2102070000, 0.4389470000, 0.9725420000", \
                        "0.0919507000, 0.0979209000, 0.1111450000, 0.1393690000, 0.2192060000, 0.4390990000, 0.9728660000", \
                        "0.1536860000, 0.1625300000, 0.1812970000, 0.2183070000, 0.2868010000, 0.4647680000, 0.9722390000", \
                        "0.2540920000, 0.2678810000, 0.2977660000, 0.3560270000, 0.4566150000, 0.6268700000, 1.0385600000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011663900, 0.0027209200, 0.0063473000, 0.0148068000, 0.0345410000, 0.0805764000");
                    values("0.0308203000, 0.0360744000, 0.0483581000, 0.0771552000, 0.1446190000, 0.3023520000, 0.6704590000", \
                        "0.0304660000, 0.0358556000, 0.0482962000, 0.0771765000, 0.1447230000, 0.3024650000, 0.6708200000", \
                        "0.0311885000, 0.0361150000, 0.0479490000, 0.0769947000, 0.1447220000, 0.3025310000, 0.6707790000", \
                        "0.0430129000, 0.0480061000, 0.0580335000, 0.0819491000, 0.1449380000, 0.3025530000, 0.6709680000", \
                        "0.0664145000, 0.0732250000, 0.0870801000, 0.1141800000, 0.1666720000, 0.3062310000, 0.6709410000", \
                        "0.1084860000, 0.1188410000, 0.1397790000, 0.1779770000, 0.2451930000, 0.3671770000, 0.6833440000", \
                        "0.1811220000, 0.1974560000, 0.2298380000, 0.2891340000, 0.3875940000, 0.5502080000, 0.8341810000");
                }
            }
        }
    }
}
