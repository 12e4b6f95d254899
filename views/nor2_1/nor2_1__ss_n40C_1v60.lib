/* nor2_1 at ss_n40C_1v60: written by tcl/char.tcl from ngspice runs on nor2_1.rc.spice (nor2_1); do not edit. */
library ("dulab_nor2_1__ss_n40C_1v60") {
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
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
    cell ("nor2_1") {
        leakage_power () {
            value : 0.0000052361;
            when : "!A&!B";
        }
        leakage_power () {
            value : -0.0000000083;
            when : "!A&B";
        }
        leakage_power () {
            value : -0.0000000014;
            when : "A&!B";
        }
        leakage_power () {
            value : -0.0000000014;
            when : "A&B";
        }
        area : 5.0048000000;
        cell_leakage_power : 0.0000013062;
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
            capacitance : 0.0024003281;
            rise_capacitance : 0.0024009375;
            fall_capacitance : 0.0023997187;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("-0.0010718112, -0.0011742768, -0.0013061600, -0.0014053472, -0.0014714448, -0.0015194400, -0.0015573776");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0010141584, 0.0011541136, 0.0012973200, 0.0014011632, 0.0014681952, 0.0015171200, 0.0015554176");
                }
            }
            max_transition : 5.0000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0025296906;
            rise_capacitance : 0.0025295875;
            fall_capacitance : 0.0025297937;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("-0.0000449573, -0.0000449624, -0.0000450325, -0.0000449990, -0.0000449794, -0.0000449950, -0.0000449899");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0000441192, 0.0000446866, 0.0000450045, 0.0000448926, 0.0000449438, 0.0000449632, 0.0000449686");
                }
            }
            max_transition : 5.0000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "!(A | B)";
            max_capacitance : 0.1327610000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012676100, 0.0032136900, 0.0081474400, 0.0206556000, 0.0523667000, 0.1327610000");
                    values("0.0104142720, 0.0114365152, 0.0139871168, 0.0203525568, 0.0363617920, 0.0767923840, 0.1786995200", \
                        "0.0102773920, 0.0113050752, 0.0138781568, 0.0202963968, 0.0363819520, 0.0768376640, 0.1785523200", \
                        "0.0101626400, 0.0111772192, 0.0137347968, 0.0201658368, 0.0363131520, 0.0768864640, 0.1788851200", \
                        "0.0101051200, 0.0111074592, 0.0136399168, 0.0200352768, 0.0361798720, 0.0768688640, 0.1791843200", \
                        "0.0100880320, 0.0110841152, 0.0136018368, 0.0199666368, 0.0360638720, 0.0767823040, 0.1794771200", \
                        "0.0100998080, 0.0110918112, 0.0136016768, 0.0199487168, 0.0360125120, 0.0766898240, 0.1796739200", \
                        "0.0101240800, 0.0111142112, 0.0136195968, 0.0199583168, 0.0360037120, 0.0766458240, 0.1796339200");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012676100, 0.0032136900, 0.0081474400, 0.0206556000, 0.0523667000, 0.1327610000");
                    values("-0.0014424976, -0.0024269648, -0.0049216640, -0.0112376448, -0.0272489552, -0.0679037552, -0.1707737296", \
                        "-0.0014864304, -0.0024666240, -0.0049556576, -0.0112713168, -0.0272810096, -0.0678743840, -0.1707897600", \
                        "-0.0015762848, -0.0025484304, -0.0050228208, -0.0113214672, -0.0273218464, -0.0679100640, -0.1708150624", \
                        "-0.0017205120, -0.0026816944, -0.0051341024, -0.0114003328, -0.0273702544, -0.0679379072, -0.1708332160", \
                        "-0.0018813248, -0.0028430064, -0.0052902288, -0.0115308672, -0.0274559856, -0.0679827936, -0.1708543504", \
                        "-0.0019956592, -0.0029642448, -0.0054252896, -0.0116808096, -0.0275936960, -0.0680745040, -0.1709008096", \
                        "-0.0020622112, -0.0030365184, -0.0055086672, -0.0117861424, -0.0277294144, -0.0682141872, -0.1709979616");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012676100, 0.0032136900, 0.0081474400, 0.0206556000, 0.0523667000, 0.1327610000");
                    values("0.1373840000, 0.1632310000, 0.2275770000, 0.3882160000, 0.7926400000, 1.8155700000, 4.4098400000", \
                        "0.1449280000, 0.1708770000, 0.2357400000, 0.3974220000, 0.8029830000, 1.8269500000, 4.4194700000", \
                        "0.1732300000, 0.1988390000, 0.2633170000, 0.4252880000, 0.8321220000, 1.8576800000, 4.4518900000", \
                        "0.2545760000, 0.2799050000, 0.3437810000, 0.5049260000, 0.9116600000, 1.9386000000, 4.5352000000", \
                        "0.4721430000, 0.5010980000, 0.5670860000, 0.7277020000, 1.1334200000, 2.1598400000, 4.7576300000", \
                        "1.0003200000, 1.0462600000, 1.1448300000, 1.3446200000, 1.7599700000, 2.7861800000, 5.3835200000", \
                        "2.2490600000, 2.3403700000, 2.5266600000, 2.8652800000, 3.4527700000, 4.5504400000, 7.1511200000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012676100, 0.0032136900, 0.0081474400, 0.0206556000, 0.0523667000, 0.1327610000");
                    values("0.0240181000, 0.0277551000, 0.0368010000, 0.0587400000, 0.1129440000, 0.2493340000, 0.5958020000", \
                        "0.0324811000, 0.0361687000, 0.0451829000, 0.0671513000, 0.1215120000, 0.2579960000, 0.6027790000", \
                        "0.0555252000, 0.0598637000, 0.0691652000, 0.0909367000, 0.1453300000, 0.2821080000, 0.6276100000", \
                        "0.0995029000, 0.1071810000, 0.1235770000, 0.1552040000, 0.2127520000, 0.3494460000, 0.6954900000", \
                        "0.1773970000, 0.1916390000, 0.2218710000, 0.2793450000, 0.3783870000, 0.5399620000, 0.8853750000", \
                        "0.3044710000, 0.3326520000, 0.3916300000, 0.5010710000, 0.6840420000, 0.9728450000, 1.4215700000", \
                        "0.4569630000, 0.5176040000, 0.6421620000, 0.8655840000, 1.2225500000, 1.7617300000, 2.5690300000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012676100, 0.0032136900, 0.0081474400, 0.0206556000, 0.0523667000, 0.1327610000");
                    values("0.1138340000, 0.1459640000, 0.2273610000, 0.4334390000, 0.9555660000, 2.2790000000, 5.6340000000", \
                        "0.1138320000, 0.1459670000, 0.2273610000, 0.4334410000, 0.9555670000, 2.2789900000, 5.6340000000", \
                        "0.1138390000, 0.1459710000, 0.2273640000, 0.4334430000, 0.9555680000, 2.2790000000, 5.6339900000", \
                        "0.1140050000, 0.1460180000, 0.2273540000, 0.4334500000, 0.9555730000, 2.2790000000, 5.6340000000", \
                        "0.1372180000, 0.1644080000, 0.2370860000, 0.4339360000, 0.9555810000, 2.2790000000, 5.6340100000", \
                        "0.2250170000, 0.2567720000, 0.3302270000, 0.4999660000, 0.9701400000, 2.2790300000, 5.6340100000", \
                        "0.4578590000, 0.5037200000, 0.6000770000, 0.7957140000, 1.2233300000, 2.3547200000, 5.6340900000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012676100, 0.0032136900, 0.0081474400, 0.0206556000, 0.0523667000, 0.1327610000");
                    values("0.0188876000, 0.0231890000, 0.0340025000, 0.0614451000, 0.1314720000, 0.3097730000, 0.7621980000", \
                        "0.0183885000, 0.0227899000, 0.0338046000, 0.0613857000, 0.1314810000, 0.3097700000, 0.7622050000", \
                        "0.0242052000, 0.0273760000, 0.0362489000, 0.0615690000, 0.1314710000, 0.3097740000, 0.7621990000", \
                        "0.0434992000, 0.0487982000, 0.0600616000, 0.0816676000, 0.1377880000, 0.3097830000, 0.7622330000", \
                        "0.0849574000, 0.0943340000, 0.1136650000, 0.1495590000, 0.2116840000, 0.3417300000, 0.7622640000", \
                        "0.1813010000, 0.1984560000, 0.2327380000, 0.2937840000, 0.3960270000, 0.5647920000, 0.8820290000", \
                        "0.4235470000, 0.4569760000, 0.5202280000, 0.6258060000, 0.7950370000, 1.0696000000, 1.5194900000");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012676100, 0.0032136900, 0.0081474400, 0.0206556000, 0.0523667000, 0.1327610000");
                    values("0.0083527200, 0.0093870752, 0.0119506368, 0.0183295168, 0.0343702720, 0.0748248640, 0.1767923200", \
                        "0.0081598720, 0.0091983552, 0.0117876128, 0.0182200768, 0.0343137920, 0.0748024640, 0.1767411200", \
                        "0.0080016000, 0.0090217792, 0.0115902528, 0.0180352768, 0.0341917120, 0.0747688640, 0.1768307200", \
                        "0.0079005280, 0.0089071552, 0.0114460448, 0.0178488768, 0.0340003520, 0.0746903040, 0.1769907200", \
                        "0.0078310560, 0.0088312672, 0.0113551328, 0.0177263168, 0.0338275520, 0.0745474240, 0.1772387200", \
                        "0.0077821760, 0.0087774272, 0.0112927968, 0.0176467968, 0.0337168320, 0.0743963840, 0.1773795200", \
                        "0.0077573440, 0.0087472672, 0.0112534048, 0.0175955968, 0.0336454720, 0.0742935040, 0.1772819200");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012676100, 0.0032136900, 0.0081474400, 0.0206556000, 0.0523667000, 0.1327610000");
                    values("-0.0012916672, -0.0022587344, -0.0047325984, -0.0110376816, -0.0270516848, -0.0676173248, -0.1704707600", \
                        "-0.0013347296, -0.0022802560, -0.0047277200, -0.0110082016, -0.0270039824, -0.0676076160, -0.1705278816", \
                        "-0.0014740576, -0.0023920720, -0.0047918784, -0.0110248544, -0.0269838224, -0.0675521552, -0.1704555664", \
                        "-0.0016970320, -0.0026091024, -0.0049755232, -0.0111392256, -0.0270328432, -0.0675593504, -0.1704362992", \
                        "-0.0018908976, -0.0028276704, -0.0052216400, -0.0113687216, -0.0271829584, -0.0676308320, -0.1704613728", \
                        "-0.0020059296, -0.0029628560, -0.0053990928, -0.0116075952, -0.0274331296, -0.0678030576, -0.1705473776", \
                        "-0.0020602768, -0.0030295200, -0.0054915056, -0.0117488112, -0.0276533680, -0.0680596768, -0.1707342432");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012676100, 0.0032136900, 0.0081474400, 0.0206556000, 0.0523667000, 0.1327610000");
                    values("0.1207910000, 0.1469420000, 0.2116530000, 0.3725050000, 0.7768590000, 1.7996400000, 4.3935500000", \
                        "0.1258280000, 0.1520650000, 0.2173820000, 0.3795120000, 0.7852150000, 1.8090000000, 4.4009800000", \
                        "0.1505990000, 0.1763950000, 0.2412060000, 0.4036470000, 0.8108570000, 1.8363700000, 4.4301900000", \
                        "0.2299210000, 0.2553450000, 0.3193910000, 0.4807780000, 0.8878010000, 1.9148700000, 4.5110500000", \
                        "0.4500750000, 0.4816490000, 0.5483750000, 0.7084750000, 1.1139700000, 2.1403700000, 4.7380800000", \
                        "0.9509380000, 1.0092200000, 1.1287600000, 1.3491400000, 1.7618300000, 2.7856700000, 5.3820700000", \
                        "2.0917500000, 2.2066400000, 2.4365600000, 2.8451400000, 3.5140700000, 4.6173000000, 7.2078800000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012676100, 0.0032136900, 0.0081474400, 0.0206556000, 0.0523667000, 0.1327610000");
                    values("0.0214250000, 0.0248481000, 0.0333608000, 0.0546417000, 0.1082780000, 0.2442250000, 0.5901780000", \
                        "0.0298199000, 0.0333081000, 0.0419166000, 0.0633212000, 0.1171430000, 0.2531530000, 0.5974630000", \
                        "0.0507449000, 0.0556312000, 0.0657313000, 0.0872243000, 0.1411780000, 0.2775290000, 0.6225260000", \
                        "0.0883799000, 0.0974325000, 0.1159390000, 0.1498350000, 0.2086100000, 0.3449420000, 0.6905190000", \
                        "0.1532780000, 0.1705500000, 0.2054450000, 0.2680840000, 0.3713020000, 0.5354150000, 0.8803970000", \
                        "0.2518640000, 0.2872260000, 0.3567960000, 0.4775330000, 0.6695010000, 0.9642060000, 1.4162100000", \
                        "0.3356950000, 0.4145690000, 0.5653610000, 0.8154700000, 1.1924500000, 1.7442100000, 2.5587600000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012676100, 0.0032136900, 0.0081474400, 0.0206556000, 0.0523667000, 0.1327610000");
                    values("0.1138300000, 0.1459650000, 0.2273590000, 0.4334420000, 0.9555660000, 2.2789900000, 5.6340000000", \
                        "0.1138270000, 0.1459640000, 0.2273590000, 0.4334430000, 0.9555660000, 2.2790000000, 5.6340000000", \
                        "0.1138150000, 0.1459640000, 0.2273630000, 0.4334430000, 0.9555700000, 2.2790000000, 5.6340000000", \
                        "0.1139540000, 0.1454880000, 0.2273420000, 0.4334540000, 0.9555710000, 2.2790000000, 5.6340000000", \
                        "0.1590430000, 0.1808650000, 0.2447360000, 0.4342080000, 0.9555830000, 2.2790000000, 5.6340100000", \
                        "0.3004070000, 0.3327520000, 0.4018520000, 0.5433300000, 0.9763900000, 2.2790300000, 5.6340100000", \
                        "0.6284760000, 0.6796580000, 0.7875790000, 0.9958080000, 1.3781000000, 2.3889000000, 5.6340800000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012676100, 0.0032136900, 0.0081474400, 0.0206556000, 0.0523667000, 0.1327610000");
                    values("0.0152046000, 0.0195038000, 0.0304331000, 0.0581866000, 0.1285300000, 0.3068450000, 0.7589640000", \
                        "0.0152275000, 0.0194553000, 0.0304185000, 0.0581751000, 0.1285190000, 0.3068650000, 0.7589400000", \
                        "0.0229915000, 0.0261351000, 0.0343478000, 0.0588899000, 0.1285190000, 0.3068540000, 0.7589540000", \
                        "0.0440139000, 0.0491765000, 0.0601997000, 0.0816645000, 0.1360480000, 0.3068690000, 0.7589460000", \
                        "0.0914137000, 0.0998669000, 0.1176780000, 0.1517840000, 0.2125850000, 0.3405230000, 0.7589750000", \
                        "0.2055770000, 0.2193340000, 0.2480690000, 0.3028770000, 0.4002860000, 0.5661900000, 0.8810200000", \
                        "0.4974630000, 0.5206610000, 0.5672650000, 0.6540980000, 0.8088290000, 1.0749800000, 1.5210700000");
                }
            }
        }
    }
}
