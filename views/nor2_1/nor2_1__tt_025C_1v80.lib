/* nor2_1 at tt_025C_1v80: written by tcl/char.tcl from ngspice runs on nor2_1.rc.spice (nor2_1); do not edit. */
library ("dulab_nor2_1__tt_025C_1v80") {
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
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
    cell ("nor2_1") {
        leakage_power () {
            value : 0.0004147164;
            when : "!A&!B";
        }
        leakage_power () {
            value : 0.0000082122;
            when : "!A&B";
        }
        leakage_power () {
            value : 0.0000058266;
            when : "A&!B";
        }
        leakage_power () {
            value : 0.0000008025;
            when : "A&B";
        }
        area : 5.0048000000;
        cell_leakage_power : 0.0001073894;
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
            capacitance : 0.0025925056;
            rise_capacitance : 0.0025933111;
            fall_capacitance : 0.0025917000;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0019149660, -0.0021069720, -0.0022977360, -0.0024318900, -0.0025224480, -0.0025880760, -0.0026385300");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0019698300, 0.0020990520, 0.0022847220, 0.0024236640, 0.0025175880, 0.0025844220, 0.0026353440");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0027090389;
            rise_capacitance : 0.0027092389;
            fall_capacitance : 0.0027088389;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0000568103, -0.0000569275, -0.0000569560, -0.0000569623, -0.0000569624, -0.0000569594, -0.0000569563");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0000558531, 0.0000568814, 0.0000566942, 0.0000567974, 0.0000569338, 0.0000569173, 0.0000569198");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "!(A | B)";
            max_capacitance : 0.0860695000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011792800, 0.0027814000, 0.0065600900, 0.0154724000, 0.0364924000, 0.0860695000");
                    values("0.0146220120, 0.0157855464, 0.0184696920, 0.0246810942, 0.0391716720, 0.0732303720, 0.1534760100", \
                        "0.0144508500, 0.0156117564, 0.0183159720, 0.0245813742, 0.0391421520, 0.0732372120, 0.1534292100", \
                        "0.0143125920, 0.0154568844, 0.0181399320, 0.0244116342, 0.0390388320, 0.0732469320, 0.1535840100", \
                        "0.0142222500, 0.0153529524, 0.0180078120, 0.0242393742, 0.0388579320, 0.0731270520, 0.1536038100", \
                        "0.0141661800, 0.0152889804, 0.0179275320, 0.0241254342, 0.0386916120, 0.0729434520, 0.1534850100", \
                        "0.0142285680, 0.0153335124, 0.0179433720, 0.0241002342, 0.0386100720, 0.0727913520, 0.1533068100", \
                        "0.0149490720, 0.0159868044, 0.0184851720, 0.0244922742, 0.0388379520, 0.0728559720, 0.1532294100");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011792800, 0.0027814000, 0.0065600900, 0.0154724000, 0.0364924000, 0.0860695000");
                    values("-0.0022886874, -0.0033854868, -0.0059795154, -0.0121126842, -0.0265825458, -0.0606781836, -0.1410274458", \
                        "-0.0023907996, -0.0034806996, -0.0060615486, -0.0121708926, -0.0266103540, -0.0606692304, -0.1410381108", \
                        "-0.0025590150, -0.0036355374, -0.0061920090, -0.0122681250, -0.0266719014, -0.0607079772, -0.1410168186", \
                        "-0.0027613620, -0.0038308536, -0.0063667620, -0.0124047072, -0.0267619086, -0.0607598442, -0.1410454782", \
                        "-0.0028745100, -0.0039558816, -0.0065083500, -0.0125468298, -0.0268729560, -0.0608260086, -0.1410804738", \
                        "-0.0026435880, -0.0037597356, -0.0063765000, -0.0125063658, -0.0269038440, -0.0608712714, -0.1411083324", \
                        "-0.0015370632, -0.0027068652, -0.0054343368, -0.0117611982, -0.0264271428, -0.0606310002, -0.1409960376");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011792800, 0.0027814000, 0.0065600900, 0.0154724000, 0.0364924000, 0.0860695000");
                    values("0.0719293000, 0.0832883000, 0.1094670000, 0.1698950000, 0.3107180000, 0.6413800000, 1.4208000000", \
                        "0.0764962000, 0.0878408000, 0.1141570000, 0.1750170000, 0.3164300000, 0.6476490000, 1.4268000000", \
                        "0.0885549000, 0.0997334000, 0.1258470000, 0.1867330000, 0.3286320000, 0.6605570000, 1.4405300000", \
                        "0.1156140000, 0.1267210000, 0.1525700000, 0.2130750000, 0.3548830000, 0.6873400000, 1.4683100000", \
                        "0.1659250000, 0.1803330000, 0.2109830000, 0.2737980000, 0.4152980000, 0.7476640000, 1.5291900000", \
                        "0.2511900000, 0.2726430000, 0.3160100000, 0.3985990000, 0.5550590000, 0.8877660000, 1.6694500000", \
                        "0.3963870000, 0.4291730000, 0.4955520000, 0.6183640000, 0.8312520000, 1.2099300000, 1.9941100000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011792800, 0.0027814000, 0.0065600900, 0.0154724000, 0.0364924000, 0.0860695000");
                    values("0.0208090000, 0.0235352000, 0.0296543000, 0.0433369000, 0.0744846000, 0.1468800000, 0.3171540000", \
                        "0.0256905000, 0.0283727000, 0.0344641000, 0.0481711000, 0.0793935000, 0.1518440000, 0.3216700000", \
                        "0.0366317000, 0.0397051000, 0.0459690000, 0.0595027000, 0.0907552000, 0.1633580000, 0.3335260000", \
                        "0.0517014000, 0.0564423000, 0.0661510000, 0.0844726000, 0.1172060000, 0.1897780000, 0.3602070000", \
                        "0.0684018000, 0.0758114000, 0.0910535000, 0.1198150000, 0.1695690000, 0.2510950000, 0.4212880000", \
                        "0.0783449000, 0.0900155000, 0.1140900000, 0.1596330000, 0.2382560000, 0.3649630000, 0.5629590000", \
                        "0.0564414000, 0.0747559000, 0.1127780000, 0.1850160000, 0.3099640000, 0.5105250000, 0.8193770000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011792800, 0.0027814000, 0.0065600900, 0.0154724000, 0.0364924000, 0.0860695000");
                    values("0.0621352000, 0.0769188000, 0.1117610000, 0.1938350000, 0.3871810000, 0.8430050000, 1.9179700000", \
                        "0.0621358000, 0.0769177000, 0.1117670000, 0.1938320000, 0.3871860000, 0.8430060000, 1.9179700000", \
                        "0.0621817000, 0.0769444000, 0.1117710000, 0.1938370000, 0.3871870000, 0.8430070000, 1.9179700000", \
                        "0.0655329000, 0.0791611000, 0.1122900000, 0.1938420000, 0.3871870000, 0.8430110000, 1.9179800000", \
                        "0.0854424000, 0.0982404000, 0.1268040000, 0.2003940000, 0.3872580000, 0.8430150000, 1.9179800000", \
                        "0.1301070000, 0.1441640000, 0.1755140000, 0.2447750000, 0.4095530000, 0.8442140000, 1.9179800000", \
                        "0.2129380000, 0.2317360000, 0.2719380000, 0.3534020000, 0.5198950000, 0.9022870000, 1.9215700000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011792800, 0.0027814000, 0.0065600900, 0.0154724000, 0.0364924000, 0.0860695000");
                    values("0.0169246000, 0.0200321000, 0.0272951000, 0.0443722000, 0.0848715000, 0.1808360000, 0.4074570000", \
                        "0.0166361000, 0.0196703000, 0.0270625000, 0.0442968000, 0.0848703000, 0.1808410000, 0.4074650000", \
                        "0.0211950000, 0.0235138000, 0.0294247000, 0.0448752000, 0.0848339000, 0.1808370000, 0.4074490000", \
                        "0.0333618000, 0.0366651000, 0.0435487000, 0.0566937000, 0.0895293000, 0.1808480000, 0.4074610000", \
                        "0.0550209000, 0.0600901000, 0.0703881000, 0.0895871000, 0.1234140000, 0.1962590000, 0.4076230000", \
                        "0.0933889000, 0.1015590000, 0.1177860000, 0.1472470000, 0.1970850000, 0.2794850000, 0.4475770000", \
                        "0.1615420000, 0.1749400000, 0.2013670000, 0.2484000000, 0.3255460000, 0.4479190000, 0.6436070000");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011792800, 0.0027814000, 0.0065600900, 0.0154724000, 0.0364924000, 0.0860695000");
                    values("0.0108935640, 0.0120823704, 0.0148032720, 0.0210513942, 0.0355776120, 0.0696773520, 0.1500326100", \
                        "0.0106355520, 0.0118193364, 0.0145599120, 0.0208674342, 0.0354672720, 0.0696089520, 0.1499156100", \
                        "0.0104398380, 0.0115969284, 0.0143050320, 0.0206141742, 0.0352773720, 0.0695034720, 0.1498760100", \
                        "0.0103562820, 0.0114843204, 0.0141405120, 0.0203844942, 0.0350284320, 0.0693211320, 0.1497986100", \
                        "0.0104418900, 0.0115411104, 0.0141430320, 0.0203007942, 0.0348410520, 0.0690901920, 0.1496366100", \
                        "0.0108734400, 0.0119383164, 0.0144747720, 0.0205209342, 0.0349053120, 0.0689861520, 0.1494494100", \
                        "0.0121668660, 0.0131686344, 0.0155956320, 0.0214711542, 0.0356069520, 0.0693731520, 0.1495304100");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011792800, 0.0027814000, 0.0065600900, 0.0154724000, 0.0364924000, 0.0860695000");
                    values("-0.0020162988, -0.0030666870, -0.0056014416, -0.0116750880, -0.0260897274, -0.0601105086, -0.1403517762", \
                        "-0.0021463740, -0.0031668372, -0.0056533500, -0.0116725140, -0.0260468010, -0.0600828696, -0.1404488214", \
                        "-0.0023780754, -0.0033804144, -0.0058181634, -0.0117623466, -0.0260652510, -0.0600427782, -0.1403375940", \
                        "-0.0026414460, -0.0036565092, -0.0060891408, -0.0119757060, -0.0261869760, -0.0600892614, -0.1403264790", \
                        "-0.0027453420, -0.0038092356, -0.0063122400, -0.0122400108, -0.0264043836, -0.0602147754, -0.1403803314", \
                        "-0.0024147576, -0.0035463978, -0.0061748118, -0.0122788188, -0.0265723002, -0.0603785664, -0.1404771192", \
                        "-0.0010748160, -0.0023012478, -0.0051125040, -0.0115158924, -0.0261882702, -0.0602903574, -0.1404913500");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011792800, 0.0027814000, 0.0065600900, 0.0154724000, 0.0364924000, 0.0860695000");
                    values("0.0588349000, 0.0704316000, 0.0969276000, 0.1576290000, 0.2985740000, 0.6291800000, 1.4086600000", \
                        "0.0618927000, 0.0734487000, 0.1001090000, 0.1613560000, 0.3030130000, 0.6342130000, 1.4131800000", \
                        "0.0728342000, 0.0841234000, 0.1104650000, 0.1717100000, 0.3139700000, 0.6460440000, 1.4258900000", \
                        "0.1020780000, 0.1127700000, 0.1384890000, 0.1990480000, 0.3410740000, 0.6737530000, 1.4546700000", \
                        "0.1548190000, 0.1712440000, 0.2042270000, 0.2665180000, 0.4073150000, 0.7394380000, 1.5209200000", \
                        "0.2402550000, 0.2651890000, 0.3153380000, 0.4075010000, 0.5653040000, 0.8951640000, 1.6754900000", \
                        "0.3873050000, 0.4234000000, 0.4975100000, 0.6366270000, 0.8749750000, 1.2615800000, 2.0374000000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011792800, 0.0027814000, 0.0065600900, 0.0154724000, 0.0364924000, 0.0860695000");
                    values("0.0176929000, 0.0201850000, 0.0258739000, 0.0389867000, 0.0695578000, 0.1414980000, 0.3114340000", \
                        "0.0224996000, 0.0250237000, 0.0308049000, 0.0440360000, 0.0747598000, 0.1467770000, 0.3162210000", \
                        "0.0312638000, 0.0348449000, 0.0419120000, 0.0553975000, 0.0862416000, 0.1584740000, 0.3282910000", \
                        "0.0414508000, 0.0472048000, 0.0584975000, 0.0787036000, 0.1126500000, 0.1849110000, 0.3550290000", \
                        "0.0499560000, 0.0591309000, 0.0771929000, 0.1094430000, 0.1624600000, 0.2461490000, 0.4160730000", \
                        "0.0466786000, 0.0612658000, 0.0900367000, 0.1414790000, 0.2258370000, 0.3569670000, 0.5576510000", \
                        "0.0033742200, 0.0265320000, 0.0722716000, 0.1541770000, 0.2886250000, 0.4967760000, 0.8107700000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011792800, 0.0027814000, 0.0065600900, 0.0154724000, 0.0364924000, 0.0860695000");
                    values("0.0620934000, 0.0768994000, 0.1117630000, 0.1938330000, 0.3871840000, 0.8430100000, 1.9179700000", \
                        "0.0620497000, 0.0768821000, 0.1117570000, 0.1938310000, 0.3871860000, 0.8430110000, 1.9179700000", \
                        "0.0616622000, 0.0767223000, 0.1117380000, 0.1938360000, 0.3871850000, 0.8430090000, 1.9179700000", \
                        "0.0685611000, 0.0810194000, 0.1126720000, 0.1938070000, 0.3871840000, 0.8430060000, 1.9179700000", \
                        "0.0976747000, 0.1110280000, 0.1366930000, 0.2037160000, 0.3870860000, 0.8430150000, 1.9179700000", \
                        "0.1468660000, 0.1650400000, 0.2017070000, 0.2714840000, 0.4204450000, 0.8435470000, 1.9179900000", \
                        "0.2262320000, 0.2536120000, 0.3087390000, 0.4091250000, 0.5819530000, 0.9298830000, 1.9200600000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011792800, 0.0027814000, 0.0065600900, 0.0154724000, 0.0364924000, 0.0860695000");
                    values("0.0120644000, 0.0151589000, 0.0224701000, 0.0397139000, 0.0804074000, 0.1764040000, 0.4028800000", \
                        "0.0124981000, 0.0153316000, 0.0224265000, 0.0397160000, 0.0804208000, 0.1764300000, 0.4028740000", \
                        "0.0183375000, 0.0207598000, 0.0260837000, 0.0408602000, 0.0804192000, 0.1764150000, 0.4028730000", \
                        "0.0302109000, 0.0337014000, 0.0408227000, 0.0543757000, 0.0860309000, 0.1764390000, 0.4028900000", \
                        "0.0519889000, 0.0572934000, 0.0678320000, 0.0872326000, 0.1212840000, 0.1929650000, 0.4030310000", \
                        "0.0910177000, 0.0994109000, 0.1158510000, 0.1453560000, 0.1950920000, 0.2774510000, 0.4442100000", \
                        "0.1624280000, 0.1757250000, 0.2017270000, 0.2479970000, 0.3243050000, 0.4459730000, 0.6413700000");
                }
            }
        }
    }
}
