/* aoi21_1 at ss_n40C_1v60: written by tcl/char.tcl from ngspice runs on aoi21_1.rc.spice (aoi21_1); do not edit. */
library ("dulab_aoi21_1__ss_n40C_1v60") {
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
    cell ("aoi21_1") {
        leakage_power () {
            value : 9.799165e-08;
            when : "!A1&!A2&!B1";
        }
        leakage_power () {
            value : 3.949584e-04;
            when : "!A1&!A2&B1";
        }
        leakage_power () {
            value : 1.568369e-07;
            when : "!A1&A2&!B1";
        }
        leakage_power () {
            value : 3.949584e-04;
            when : "!A1&A2&B1";
        }
        leakage_power () {
            value : 1.806779e-07;
            when : "A1&!A2&!B1";
        }
        leakage_power () {
            value : 3.949584e-04;
            when : "A1&!A2&B1";
        }
        leakage_power () {
            value : 1.559090e-06;
            when : "A1&A2&!B1";
        }
        leakage_power () {
            value : 3.949584e-04;
            when : "A1&A2&B1";
        }
        area : 6.2560000000;
        cell_footprint : "dulab__aoi21";
        cell_leakage_power : 1.977285e-04;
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
            capacitance : 0.0022702344;
            rise_capacitance : 0.0022806812;
            fall_capacitance : 0.0022597875;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("-0.0017227200, -0.0017085280, -0.0017032960, -0.0017021280, -0.0017014400, -0.0017010720, -0.0017005440");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0016722240, 0.0016903520, 0.0016953760, 0.0016976800, 0.0016983200, 0.0016986400, 0.0016988960");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("A2") {
            direction : "input";
            capacitance : 0.0024073563;
            rise_capacitance : 0.0024081812;
            fall_capacitance : 0.0024065312;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("-0.0013958128, -0.0013812624, -0.0013725664, -0.0013625552, -0.0013445600, -0.0013179344, -0.0012859664");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0021394560, 0.0021561920, 0.0021604960, 0.0021618880, 0.0021611040, 0.0021597120, 0.0021582880");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("B1") {
            direction : "input";
            capacitance : 0.0025607875;
            rise_capacitance : 0.0025608375;
            fall_capacitance : 0.0025607375;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("-0.0000637190, -0.0000640539, -0.0000641429, -0.0000642288, -0.0000642235, -0.0000642472, -0.0000642446");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0000638538, 0.0000641768, 0.0000642635, 0.0000641766, 0.0000641970, 0.0000642136, 0.0000642166");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "!((A1 & A2) | B1)";
            max_capacitance : 0.0230494460;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                related_pin : "A1";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012393800, 0.0030721100, 0.0076150100, 0.0188757000, 0.0467883000, 0.1159770000");
                    values("0.0129477600, 0.0139092416, 0.0162788992, 0.0221243072, 0.0365509440, 0.0721240960, 0.1594774400", \
                        "0.0128696480, 0.0138393856, 0.0162252992, 0.0220958272, 0.0365659840, 0.0721426560, 0.1593414400", \
                        "0.0127787840, 0.0137493376, 0.0161443392, 0.0220372672, 0.0365447040, 0.0722031360, 0.1596518400", \
                        "0.0127400480, 0.0137022976, 0.0160864192, 0.0219705472, 0.0364967040, 0.0722743360, 0.1600502400", \
                        "0.0127709920, 0.0137274976, 0.0160955392, 0.0219551872, 0.0364541440, 0.0722988160, 0.1605478400", \
                        "0.0128557280, 0.0138085376, 0.0161694592, 0.0220110272, 0.0364744640, 0.0722909760, 0.1609254400", \
                        "0.0129665280, 0.0139178016, 0.0162731392, 0.0221075072, 0.0365520640, 0.0723293760, 0.1609750400");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012393800, 0.0030721100, 0.0076150100, 0.0188757000, 0.0467883000, 0.1159770000");
                    values("-0.0015098304, -0.0024604144, -0.0048088688, -0.0106303040, -0.0250494176, -0.0608387184, -0.1493906912", \
                        "-0.0015455088, -0.0024914672, -0.0048376528, -0.0106537216, -0.0250704032, -0.0608050880, -0.1493038544", \
                        "-0.0016131184, -0.0025557664, -0.0048960048, -0.0107054400, -0.0251165728, -0.0608460992, -0.1494074960", \
                        "-0.0017174000, -0.0026529856, -0.0049798128, -0.0107702976, -0.0251635920, -0.0608804832, -0.1494383824", \
                        "-0.0018385072, -0.0027724576, -0.0050927488, -0.0108645808, -0.0252283888, -0.0609188176, -0.1494594912", \
                        "-0.0019298416, -0.0028680144, -0.0051949488, -0.0109724112, -0.0253254672, -0.0609846000, -0.1494950640", \
                        "-0.0019917344, -0.0029314144, -0.0052645104, -0.0110531232, -0.0254222592, -0.0610817520, -0.1495642240");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012393800, 0.0030721100, 0.0076150100, 0.0188757000, 0.0467883000, 0.1159770000");
                    values("0.1899330000, 0.2159160000, 0.2794490000, 0.4351030000, 0.8182910000, 1.7646800000, 4.1082300000", \
                        "0.1986330000, 0.2248210000, 0.2887370000, 0.4448640000, 0.8284460000, 1.7752100000, 4.1172800000", \
                        "0.2271490000, 0.2533650000, 0.3175110000, 0.4741980000, 0.8586010000, 1.8063300000, 4.1501300000", \
                        "0.3096350000, 0.3356680000, 0.3996090000, 0.5561970000, 0.9411270000, 1.8899800000, 4.2353900000", \
                        "0.5334490000, 0.5596710000, 0.6233220000, 0.7794740000, 1.1639500000, 2.1129800000, 4.4595100000", \
                        "1.0938300000, 1.1318100000, 1.2166800000, 1.3971500000, 1.7861600000, 2.7350800000, 5.0816300000", \
                        "2.4309400000, 2.5008800000, 2.6500700000, 2.9391800000, 3.4704400000, 4.4834400000, 6.8332200000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012393800, 0.0030721100, 0.0076150100, 0.0188757000, 0.0467883000, 0.1159770000");
                    values("0.0430974000, 0.0493694000, 0.0641499000, 0.0989638000, 0.1825040000, 0.3870120000, 0.8928460000", \
                        "0.0512597000, 0.0575254000, 0.0723041000, 0.1071270000, 0.1907100000, 0.3952060000, 0.8993330000", \
                        "0.0723912000, 0.0785567000, 0.0932400000, 0.1280610000, 0.2117620000, 0.4166160000, 0.9221500000", \
                        "0.1225320000, 0.1305640000, 0.1482090000, 0.1856900000, 0.2696440000, 0.4747280000, 0.9807420000", \
                        "0.2214900000, 0.2350470000, 0.2639570000, 0.3204180000, 0.4259180000, 0.6376790000, 1.1445800000", \
                        "0.3994950000, 0.4251540000, 0.4793830000, 0.5825970000, 0.7609270000, 1.0580500000, 1.6029600000", \
                        "0.6768540000, 0.7303050000, 0.8415510000, 1.0479200000, 1.3894600000, 1.9186300000, 2.7364700000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012393800, 0.0030721100, 0.0076150100, 0.0188757000, 0.0467883000, 0.1159770000");
                    values("0.1429200000, 0.1757530000, 0.2567450000, 0.4566220000, 0.9506840000, 2.1736100000, 5.2031600000", \
                        "0.1429080000, 0.1757560000, 0.2567450000, 0.4566230000, 0.9506820000, 2.1736100000, 5.2031600000", \
                        "0.1428970000, 0.1757510000, 0.2567410000, 0.4566280000, 0.9506840000, 2.1736000000, 5.2031600000", \
                        "0.1429250000, 0.1757310000, 0.2567480000, 0.4566350000, 0.9506890000, 2.1736000000, 5.2031600000", \
                        "0.1540030000, 0.1842020000, 0.2606190000, 0.4566550000, 0.9506980000, 2.1736100000, 5.2031700000", \
                        "0.2299480000, 0.2623910000, 0.3369360000, 0.5079290000, 0.9624140000, 2.1736400000, 5.2031800000", \
                        "0.4414480000, 0.4870490000, 0.5834490000, 0.7790550000, 1.1968900000, 2.2522500000, 5.2032700000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012393800, 0.0030721100, 0.0076150100, 0.0188757000, 0.0467883000, 0.1159770000");
                    values("0.0334422000, 0.0405536000, 0.0579587000, 0.1009060000, 0.2077490000, 0.4736930000, 1.1337300000", \
                        "0.0333077000, 0.0404164000, 0.0578709000, 0.1008690000, 0.2077500000, 0.4737040000, 1.1337300000", \
                        "0.0337720000, 0.0406015000, 0.0576828000, 0.1007580000, 0.2077400000, 0.4737000000, 1.1337400000", \
                        "0.0454341000, 0.0520939000, 0.0677602000, 0.1059650000, 0.2083000000, 0.4737090000, 1.1337500000", \
                        "0.0792285000, 0.0884253000, 0.1084440000, 0.1501200000, 0.2408940000, 0.4814930000, 1.1337400000", \
                        "0.1574610000, 0.1732590000, 0.2060710000, 0.2679110000, 0.3799600000, 0.6043760000, 1.1729000000", \
                        "0.3463640000, 0.3755100000, 0.4340800000, 0.5391050000, 0.7125360000, 1.0041800000, 1.5632600000");
                }
            }
            internal_power () {
                related_pin : "A2";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012393800, 0.0030721100, 0.0076150100, 0.0188757000, 0.0467883000, 0.1159770000");
                    values("0.0110145440, 0.0120120576, 0.0144280192, 0.0203107072, 0.0347541440, 0.0704036160, 0.1581430400", \
                        "0.0108670400, 0.0118781696, 0.0143310592, 0.0202745472, 0.0347954240, 0.0704676160, 0.1580838400", \
                        "0.0107057920, 0.0117018816, 0.0141489792, 0.0201289472, 0.0347242240, 0.0704967360, 0.1583350400", \
                        "0.0106299520, 0.0116038816, 0.0140094592, 0.0199463872, 0.0345613440, 0.0704664960, 0.1586038400", \
                        "0.0106349440, 0.0115975136, 0.0139764992, 0.0198567872, 0.0343973440, 0.0703319360, 0.1588470400", \
                        "0.0106909920, 0.0116475296, 0.0140140992, 0.0198654272, 0.0343458240, 0.0701967360, 0.1589350400", \
                        "0.0107697120, 0.0117237856, 0.0140838592, 0.0199231872, 0.0343755840, 0.0701663360, 0.1588422400");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012393800, 0.0030721100, 0.0076150100, 0.0188757000, 0.0467883000, 0.1159770000");
                    values("-0.0015026704, -0.0024526240, -0.0048002704, -0.0106233232, -0.0250435584, -0.0608350560, -0.1493907312", \
                        "-0.0015389904, -0.0024837552, -0.0048279408, -0.0106423824, -0.0250587520, -0.0607945920, -0.1492933456", \
                        "-0.0016257104, -0.0025641968, -0.0048979504, -0.0107005056, -0.0251067024, -0.0608335840, -0.1493937360", \
                        "-0.0017718016, -0.0027003616, -0.0050141472, -0.0107874992, -0.0251657280, -0.0608734560, -0.1494268272", \
                        "-0.0019408048, -0.0028685072, -0.0051759472, -0.0109244368, -0.0252596992, -0.0609271360, -0.1494550640", \
                        "-0.0020632352, -0.0029976560, -0.0053166848, -0.0110782704, -0.0254026368, -0.0610261792, -0.1495084512", \
                        "-0.0021349472, -0.0030739568, -0.0054033856, -0.0111848544, -0.0255378656, -0.0611688528, -0.1496130768");
                }
            }
            timing () {
                related_pin : "A2";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012393800, 0.0030721100, 0.0076150100, 0.0188757000, 0.0467883000, 0.1159770000");
                    values("0.1441060000, 0.1695690000, 0.2310970000, 0.3807100000, 0.7483580000, 1.6569000000, 3.9081000000", \
                        "0.1513220000, 0.1770920000, 0.2394700000, 0.3903910000, 0.7592330000, 1.6687500000, 3.9194800000", \
                        "0.1784320000, 0.2038300000, 0.2660450000, 0.4178230000, 0.7883660000, 1.6995500000, 3.9517400000", \
                        "0.2607580000, 0.2856410000, 0.3468790000, 0.4976890000, 0.8687560000, 1.7819500000, 4.0364900000", \
                        "0.4812300000, 0.5092110000, 0.5718200000, 0.7214480000, 1.0909000000, 2.0040000000, 4.2605200000", \
                        "1.0145800000, 1.0586200000, 1.1517200000, 1.3382300000, 1.7176300000, 2.6295600000, 4.8856500000", \
                        "2.2739400000, 2.3608600000, 2.5363300000, 2.8537200000, 3.3992400000, 4.3929900000, 6.6516500000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012393800, 0.0030721100, 0.0076150100, 0.0188757000, 0.0467883000, 0.1159770000");
                    values("0.0372427000, 0.0435575000, 0.0583799000, 0.0931997000, 0.1766740000, 0.3810760000, 0.8868390000", \
                        "0.0450536000, 0.0513434000, 0.0661558000, 0.1010030000, 0.1846050000, 0.3890980000, 0.8935040000", \
                        "0.0680207000, 0.0739324000, 0.0884303000, 0.1231740000, 0.2068360000, 0.4115910000, 0.9168750000", \
                        "0.1192810000, 0.1285990000, 0.1483660000, 0.1868320000, 0.2699860000, 0.4747450000, 0.9804600000", \
                        "0.2083100000, 0.2247180000, 0.2593970000, 0.3259110000, 0.4430500000, 0.6536220000, 1.1589000000", \
                        "0.3518820000, 0.3826040000, 0.4469790000, 0.5683410000, 0.7762830000, 1.1132500000, 1.6642300000", \
                        "0.5298280000, 0.5921840000, 0.7208640000, 0.9570840000, 1.3471300000, 1.9541900000, 2.8858000000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012393800, 0.0030721100, 0.0076150100, 0.0188757000, 0.0467883000, 0.1159770000");
                    values("0.1096480000, 0.1408650000, 0.2181970000, 0.4096190000, 0.8836100000, 2.0580600000, 4.9689400000", \
                        "0.1096660000, 0.1408720000, 0.2181950000, 0.4096200000, 0.8836090000, 2.0580500000, 4.9689400000", \
                        "0.1096910000, 0.1408800000, 0.2181980000, 0.4096210000, 0.8836120000, 2.0580600000, 4.9689400000", \
                        "0.1099140000, 0.1409820000, 0.2182120000, 0.4096340000, 0.8836170000, 2.0580600000, 4.9689400000", \
                        "0.1301620000, 0.1570370000, 0.2267260000, 0.4101210000, 0.8836270000, 2.0580700000, 4.9689500000", \
                        "0.2124840000, 0.2442350000, 0.3157210000, 0.4755210000, 0.9004040000, 2.0580900000, 4.9689600000", \
                        "0.4304170000, 0.4778240000, 0.5741300000, 0.7628360000, 1.1587400000, 2.1499000000, 4.9690200000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012393800, 0.0030721100, 0.0076150100, 0.0188757000, 0.0467883000, 0.1159770000");
                    values("0.0337956000, 0.0408213000, 0.0581328000, 0.1009670000, 0.2077620000, 0.4736900000, 1.1337300000", \
                        "0.0332760000, 0.0404762000, 0.0579337000, 0.1008940000, 0.2077560000, 0.4737030000, 1.1337300000", \
                        "0.0341511000, 0.0406369000, 0.0573253000, 0.1006500000, 0.2077400000, 0.4737070000, 1.1337400000", \
                        "0.0532829000, 0.0603882000, 0.0756782000, 0.1098780000, 0.2082390000, 0.4737080000, 1.1337500000", \
                        "0.0971828000, 0.1088230000, 0.1328520000, 0.1783980000, 0.2623420000, 0.4853310000, 1.1337500000", \
                        "0.1949890000, 0.2159480000, 0.2576790000, 0.3328830000, 0.4605020000, 0.6799160000, 1.1948500000", \
                        "0.4301420000, 0.4701370000, 0.5467260000, 0.6768580000, 0.8860190000, 1.2246500000, 1.7942000000");
                }
            }
            internal_power () {
                related_pin : "B1";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012393800, 0.0030721100, 0.0076150100, 0.0188757000, 0.0467883000, 0.1159770000");
                    values("0.0102670240, 0.0112498336, 0.0136476992, 0.0195167872, 0.0339635840, 0.0695207360, 0.1568950400", \
                        "0.0101130400, 0.0110991936, 0.0135144192, 0.0194206272, 0.0339099840, 0.0695026560, 0.1568790400", \
                        "0.0099480480, 0.0109251936, 0.0133337792, 0.0192545472, 0.0337962240, 0.0694784960, 0.1569814400", \
                        "0.0098358240, 0.0108004576, 0.0131880192, 0.0190782272, 0.0336197440, 0.0694232960, 0.1572102400", \
                        "0.0097756480, 0.0107342496, 0.0131056192, 0.0189679872, 0.0334661440, 0.0693141760, 0.1575862400", \
                        "0.0097495200, 0.0107044096, 0.0130678592, 0.0189142272, 0.0333808640, 0.0691941760, 0.1578246400", \
                        "0.0097498080, 0.0107013696, 0.0130587392, 0.0188947072, 0.0333419840, 0.0691231360, 0.1577654400");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012393800, 0.0030721100, 0.0076150100, 0.0188757000, 0.0467883000, 0.1159770000");
                    values("-0.0014796656, -0.0024085760, -0.0047357776, -0.0105385712, -0.0249500496, -0.0606619632, -0.1491825232", \
                        "-0.0015310128, -0.0024380816, -0.0047389024, -0.0105185024, -0.0249152160, -0.0606483168, -0.1492315744", \
                        "-0.0016588224, -0.0025401696, -0.0047957536, -0.0105283616, -0.0248894592, -0.0605941984, -0.1491550080", \
                        "-0.0018645168, -0.0027410496, -0.0049656416, -0.0106326160, -0.0249300352, -0.0605925856, -0.1491250960", \
                        "-0.0020518400, -0.0029524928, -0.0052036368, -0.0108561504, -0.0250785632, -0.0606634096, -0.1491478704", \
                        "-0.0021641344, -0.0030851344, -0.0053781264, -0.0110908960, -0.0253277344, -0.0608405728, -0.1492388240", \
                        "-0.0022154448, -0.0031491536, -0.0054673424, -0.0112280864, -0.0255423024, -0.0610971024, -0.1494340448");
                }
            }
            timing () {
                related_pin : "B1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012393800, 0.0030721100, 0.0076150100, 0.0188757000, 0.0467883000, 0.1159770000");
                    values("0.1640310000, 0.1905830000, 0.2549270000, 0.4112310000, 0.7944470000, 1.7403400000, 4.0831400000", \
                        "0.1699070000, 0.1965570000, 0.2613380000, 0.4185950000, 0.8029300000, 1.7497100000, 4.0915900000", \
                        "0.1942410000, 0.2206800000, 0.2852940000, 0.4429440000, 0.8286050000, 1.7770200000, 4.1205800000", \
                        "0.2728340000, 0.2989440000, 0.3630240000, 0.5199000000, 0.9055020000, 1.8553600000, 4.2011400000", \
                        "0.5019300000, 0.5282650000, 0.5911800000, 0.7470930000, 1.1314000000, 2.0805900000, 4.4277100000", \
                        "1.0494800000, 1.0968500000, 1.1977700000, 1.3928100000, 1.7783700000, 2.7252500000, 5.0709700000", \
                        "2.2861500000, 2.3765500000, 2.5662600000, 2.9236000000, 3.5346700000, 4.5549100000, 6.8951000000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012393800, 0.0030721100, 0.0076150100, 0.0188757000, 0.0467883000, 0.1159770000");
                    values("0.0208503000, 0.0242612000, 0.0324989000, 0.0525458000, 0.1018070000, 0.2237310000, 0.5268130000", \
                        "0.0292859000, 0.0327515000, 0.0410738000, 0.0612276000, 0.1106540000, 0.2326750000, 0.5343300000", \
                        "0.0500845000, 0.0549963000, 0.0648914000, 0.0851491000, 0.1346970000, 0.2570150000, 0.5595960000", \
                        "0.0872553000, 0.0963250000, 0.1144250000, 0.1469940000, 0.2021010000, 0.3243800000, 0.6274040000", \
                        "0.1509310000, 0.1682300000, 0.2023770000, 0.2626490000, 0.3606410000, 0.5145530000, 0.8170920000", \
                        "0.2463750000, 0.2818340000, 0.3500510000, 0.4664360000, 0.6492080000, 0.9265770000, 1.3469400000", \
                        "0.3223140000, 0.4014270000, 0.5495140000, 0.7913430000, 1.1515400000, 1.6728900000, 2.4333000000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012393800, 0.0030721100, 0.0076150100, 0.0188757000, 0.0467883000, 0.1159770000");
                    values("0.1429030000, 0.1757630000, 0.2567490000, 0.4566290000, 0.9506880000, 2.1736100000, 5.2031600000", \
                        "0.1428880000, 0.1757640000, 0.2567500000, 0.4566310000, 0.9506860000, 2.1736100000, 5.2031700000", \
                        "0.1428540000, 0.1757460000, 0.2567510000, 0.4566340000, 0.9506890000, 2.1736100000, 5.2031600000", \
                        "0.1423760000, 0.1755200000, 0.2567400000, 0.4566410000, 0.9506940000, 2.1736100000, 5.2031700000", \
                        "0.1664670000, 0.1932960000, 0.2642650000, 0.4560770000, 0.9507090000, 2.1736200000, 5.2031700000", \
                        "0.3021540000, 0.3352930000, 0.4047620000, 0.5478180000, 0.9682810000, 2.1736500000, 5.2031900000", \
                        "0.6115900000, 0.6670100000, 0.7797640000, 0.9890060000, 1.3606000000, 2.2928600000, 5.2032600000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012393800, 0.0030721100, 0.0076150100, 0.0188757000, 0.0467883000, 0.1159770000");
                    values("0.0175291000, 0.0222288000, 0.0337490000, 0.0611403000, 0.1263940000, 0.2866660000, 0.6836070000", \
                        "0.0175935000, 0.0221384000, 0.0337108000, 0.0611346000, 0.1263920000, 0.2866490000, 0.6836040000", \
                        "0.0264132000, 0.0292671000, 0.0378423000, 0.0620091000, 0.1263960000, 0.2866680000, 0.6836370000", \
                        "0.0539570000, 0.0577830000, 0.0668195000, 0.0857646000, 0.1351480000, 0.2866840000, 0.6836300000", \
                        "0.1136250000, 0.1190000000, 0.1319810000, 0.1601140000, 0.2140130000, 0.3259630000, 0.6846850000", \
                        "0.2533340000, 0.2598560000, 0.2777300000, 0.3199100000, 0.4039810000, 0.5538250000, 0.8271050000", \
                        "0.6054730000, 0.6106830000, 0.6316700000, 0.6907550000, 0.8191260000, 1.0564400000, 1.4617600000");
                }
            }
        }
    }
}
