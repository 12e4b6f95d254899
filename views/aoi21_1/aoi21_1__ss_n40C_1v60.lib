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
            capacitance : 0.0022702313;
            rise_capacitance : 0.0022806750;
            fall_capacitance : 0.0022597875;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("-0.0024233920, -0.0024160480, -0.0024129600, -0.0024131040, -0.0024126400, -0.0024124960, -0.0024122240");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0023861920, 0.0024044960, 0.0024078880, 0.0024100640, 0.0024106080, 0.0024110240, 0.0024112320");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("A2") {
            direction : "input";
            capacitance : 0.0024073563;
            rise_capacitance : 0.0024081750;
            fall_capacitance : 0.0024065375;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("-0.0020700960, -0.0020604320, -0.0020532960, -0.0020444800, -0.0020270080, -0.0020008320, -0.0019692640");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0028248320, 0.0028416160, 0.0028438080, 0.0028454400, 0.0028449440, 0.0028436640, 0.0028423040");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("B1") {
            direction : "input";
            capacitance : 0.0025607969;
            rise_capacitance : 0.0025608312;
            fall_capacitance : 0.0025607625;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("-0.0013094096, -0.0013129888, -0.0013139120, -0.0013150688, -0.0013150848, -0.0013151936, -0.0013151424");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0013209600, 0.0013181840, 0.0013163376, 0.0013161456, 0.0013162656, 0.0013163040, 0.0013162480");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "!((A1 & A2) | B1)";
            max_capacitance : 0.0314134164;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                related_pin : "A1";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012393800, 0.0030721100, 0.0076150100, 0.0188757000, 0.0467883000, 0.1159770000");
                    values("0.0108263200, 0.0117853856, 0.0141435392, 0.0199716672, 0.0343624640, 0.0698896960, 0.1571990400", \
                        "0.0107472640, 0.0117135616, 0.0140910592, 0.0199457472, 0.0343911040, 0.0699543360, 0.1572470400", \
                        "0.0106460160, 0.0116141856, 0.0140020992, 0.0198796672, 0.0343619840, 0.0700029760, 0.1574918400", \
                        "0.0105867360, 0.0115465056, 0.0139246592, 0.0197951872, 0.0342955840, 0.0700357760, 0.1577606400", \
                        "0.0105792640, 0.0115341696, 0.0138985792, 0.0197494272, 0.0342296640, 0.0700426560, 0.1582534400", \
                        "0.0106059840, 0.0115585056, 0.0139171392, 0.0197550272, 0.0342085440, 0.0700040960, 0.1586054400", \
                        "0.0106468320, 0.0115978656, 0.0139531392, 0.0197854272, 0.0342264640, 0.0699943360, 0.1586198400");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012393800, 0.0030721100, 0.0076150100, 0.0188757000, 0.0467883000, 0.1159770000");
                    values("0.0006258736, -0.0003219104, -0.0026557200, -0.0084533664, -0.0228368432, -0.0585684784, -0.1470502048", \
                        "0.0005850672, -0.0003563216, -0.0026924832, -0.0084878800, -0.0228657200, -0.0585379136, -0.1469628000", \
                        "0.0005252016, -0.0004147808, -0.0027471456, -0.0085391680, -0.0229184096, -0.0585985664, -0.1470942448", \
                        "0.0004388320, -0.0004940032, -0.0028146272, -0.0085912736, -0.0229580832, -0.0586318560, -0.1471331312", \
                        "0.0003552592, -0.0005772112, -0.0028937056, -0.0086563984, -0.0230013696, -0.0586582416, -0.1471507760", \
                        "0.0003209792, -0.0006162352, -0.0029413440, -0.0087146192, -0.0230573584, -0.0586957024, -0.1471708672", \
                        "0.0003283216, -0.0006104992, -0.0029431040, -0.0087303488, -0.0230953184, -0.0587453008, -0.1472078656");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012393800, 0.0030721100, 0.0076150100, 0.0188757000, 0.0467883000, 0.1159770000");
                    values("0.1899260000, 0.2159070000, 0.2794370000, 0.4350940000, 0.8182840000, 1.7646700000, 4.1082200000", \
                        "0.1986280000, 0.2248130000, 0.2887250000, 0.4448540000, 0.8284380000, 1.7752000000, 4.1172800000", \
                        "0.2271430000, 0.2533600000, 0.3175030000, 0.4741880000, 0.8585970000, 1.8063200000, 4.1501300000", \
                        "0.3096330000, 0.3356660000, 0.3996010000, 0.5561850000, 0.9411190000, 1.8899700000, 4.2353800000", \
                        "0.5334450000, 0.5596680000, 0.6233190000, 0.7794710000, 1.1639300000, 2.1129700000, 4.4595000000", \
                        "1.0938300000, 1.1318100000, 1.2166800000, 1.3971500000, 1.7861600000, 2.7350700000, 5.0816200000", \
                        "2.4309300000, 2.5008800000, 2.6500600000, 2.9391700000, 3.4704500000, 4.4834400000, 6.8332000000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012393800, 0.0030721100, 0.0076150100, 0.0188757000, 0.0467883000, 0.1159770000");
                    values("0.0430974000, 0.0493702000, 0.0641496000, 0.0989657000, 0.1825050000, 0.3870120000, 0.8928460000", \
                        "0.0512581000, 0.0575228000, 0.0723019000, 0.1071270000, 0.1907100000, 0.3952060000, 0.8993330000", \
                        "0.0723914000, 0.0785569000, 0.0932400000, 0.1280610000, 0.2117620000, 0.4166180000, 0.9221510000", \
                        "0.1225320000, 0.1305640000, 0.1482090000, 0.1856900000, 0.2696440000, 0.4747280000, 0.9807430000", \
                        "0.2214910000, 0.2350470000, 0.2639570000, 0.3204190000, 0.4259180000, 0.6376800000, 1.1445800000", \
                        "0.3994950000, 0.4251540000, 0.4793840000, 0.5825970000, 0.7609300000, 1.0580500000, 1.6029600000", \
                        "0.6768530000, 0.7303050000, 0.8415510000, 1.0479200000, 1.3894600000, 1.9186300000, 2.7364700000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012393800, 0.0030721100, 0.0076150100, 0.0188757000, 0.0467883000, 0.1159770000");
                    values("0.1429120000, 0.1757400000, 0.2567270000, 0.4566070000, 0.9506520000, 2.1736000000, 5.2031500000", \
                        "0.1429030000, 0.1757460000, 0.2567280000, 0.4566090000, 0.9506500000, 2.1736000000, 5.2031500000", \
                        "0.1428910000, 0.1757460000, 0.2567300000, 0.4566140000, 0.9506580000, 2.1736000000, 5.2031500000", \
                        "0.1429250000, 0.1757310000, 0.2567410000, 0.4566220000, 0.9506790000, 2.1736000000, 5.2031500000", \
                        "0.1540030000, 0.1842030000, 0.2606190000, 0.4566550000, 0.9506880000, 2.1736100000, 5.2031600000", \
                        "0.2299500000, 0.2623930000, 0.3369410000, 0.5079300000, 0.9624140000, 2.1736200000, 5.2031700000", \
                        "0.4414540000, 0.4870550000, 0.5834540000, 0.7790590000, 1.1968800000, 2.2522500000, 5.2032500000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012393800, 0.0030721100, 0.0076150100, 0.0188757000, 0.0467883000, 0.1159770000");
                    values("0.0334422000, 0.0405536000, 0.0579586000, 0.1009060000, 0.2077490000, 0.4736930000, 1.1337300000", \
                        "0.0333078000, 0.0404164000, 0.0578709000, 0.1008690000, 0.2077500000, 0.4737040000, 1.1337300000", \
                        "0.0337723000, 0.0406019000, 0.0576832000, 0.1007580000, 0.2077400000, 0.4737000000, 1.1337400000", \
                        "0.0454339000, 0.0520938000, 0.0677602000, 0.1059650000, 0.2083000000, 0.4737090000, 1.1337500000", \
                        "0.0792281000, 0.0884252000, 0.1084440000, 0.1501200000, 0.2408940000, 0.4814930000, 1.1337400000", \
                        "0.1574610000, 0.1732590000, 0.2060710000, 0.2679110000, 0.3799580000, 0.6043760000, 1.1729000000", \
                        "0.3463650000, 0.3755110000, 0.4340800000, 0.5391060000, 0.7125360000, 1.0041800000, 1.5632600000");
                }
            }
            internal_power () {
                related_pin : "A2";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012393800, 0.0030721100, 0.0076150100, 0.0188757000, 0.0467883000, 0.1159770000");
                    values("0.0088646880, 0.0098592896, 0.0122644992, 0.0181307072, 0.0325421440, 0.0681496960, 0.1558486400", \
                        "0.0087155840, 0.0097228256, 0.0121676992, 0.0180953472, 0.0325928640, 0.0682522560, 0.1559654400", \
                        "0.0085439360, 0.0095373856, 0.0119772992, 0.0179415872, 0.0325123840, 0.0682655360, 0.1561414400", \
                        "0.0084482880, 0.0094196416, 0.0118191072, 0.0177417472, 0.0323312640, 0.0681981760, 0.1562838400", \
                        "0.0084144800, 0.0093756736, 0.0117510752, 0.0176231872, 0.0321445440, 0.0680474560, 0.1565222400", \
                        "0.0084122080, 0.0093684256, 0.0117333952, 0.0175806272, 0.0320515840, 0.0678826560, 0.1565862400", \
                        "0.0084212000, 0.0093752256, 0.0117348032, 0.0175726272, 0.0320215040, 0.0678029760, 0.1564598400");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012393800, 0.0030721100, 0.0076150100, 0.0188757000, 0.0467883000, 0.1159770000");
                    values("0.0006579664, -0.0002889760, -0.0026211264, -0.0084187152, -0.0227975328, -0.0585314160, -0.1470110624", \
                        "0.0006200032, -0.0003206576, -0.0026553664, -0.0084498224, -0.0228285456, -0.0585021968, -0.1469205152", \
                        "0.0005406224, -0.0003949520, -0.0027210016, -0.0085061024, -0.0228801376, -0.0585569056, -0.1470497296", \
                        "0.0004129008, -0.0005129312, -0.0028206176, -0.0085803232, -0.0229320304, -0.0585965664, -0.1470927440", \
                        "0.0002815520, -0.0006447056, -0.0029483424, -0.0086879296, -0.0230045520, -0.0586384032, -0.1471180096", \
                        "0.0002165392, -0.0007170640, -0.0030344688, -0.0087918928, -0.0231063936, -0.0587092432, -0.1471561232", \
                        "0.0002140880, -0.0007247088, -0.0030534400, -0.0088333984, -0.0231824976, -0.0588040944, -0.1472286960");
                }
            }
            timing () {
                related_pin : "A2";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012393800, 0.0030721100, 0.0076150100, 0.0188757000, 0.0467883000, 0.1159770000");
                    values("0.1441060000, 0.1695680000, 0.2310840000, 0.3806850000, 0.7483410000, 1.6568900000, 3.9081000000", \
                        "0.1513220000, 0.1770920000, 0.2394600000, 0.3903650000, 0.7592170000, 1.6687400000, 3.9194800000", \
                        "0.1784310000, 0.2038300000, 0.2660400000, 0.4177960000, 0.7883480000, 1.6995400000, 3.9517400000", \
                        "0.2607580000, 0.2856420000, 0.3468790000, 0.4976600000, 0.8687360000, 1.7819400000, 4.0364900000", \
                        "0.4812290000, 0.5092090000, 0.5718190000, 0.7214460000, 1.0908800000, 2.0039900000, 4.2605200000", \
                        "1.0145800000, 1.0586100000, 1.1517200000, 1.3382300000, 1.7176300000, 2.6295600000, 4.8856500000", \
                        "2.2739300000, 2.3608600000, 2.5363200000, 2.8537100000, 3.3992200000, 4.3929900000, 6.6516500000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012393800, 0.0030721100, 0.0076150100, 0.0188757000, 0.0467883000, 0.1159770000");
                    values("0.0372427000, 0.0435575000, 0.0583799000, 0.0931997000, 0.1766740000, 0.3810760000, 0.8868390000", \
                        "0.0450557000, 0.0513444000, 0.0661562000, 0.1010030000, 0.1846040000, 0.3890980000, 0.8935040000", \
                        "0.0680207000, 0.0739326000, 0.0884309000, 0.1231750000, 0.2068360000, 0.4115910000, 0.9168760000", \
                        "0.1192820000, 0.1285990000, 0.1483660000, 0.1868320000, 0.2699860000, 0.4747450000, 0.9804600000", \
                        "0.2083100000, 0.2247180000, 0.2593970000, 0.3259110000, 0.4430500000, 0.6536220000, 1.1589000000", \
                        "0.3518820000, 0.3826040000, 0.4469790000, 0.5683410000, 0.7762830000, 1.1132500000, 1.6642300000", \
                        "0.5298280000, 0.5921850000, 0.7208650000, 0.9570840000, 1.3471300000, 1.9541900000, 2.8858000000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012393800, 0.0030721100, 0.0076150100, 0.0188757000, 0.0467883000, 0.1159770000");
                    values("0.1096480000, 0.1408650000, 0.2181890000, 0.4096140000, 0.8836080000, 2.0580600000, 4.9689400000", \
                        "0.1096660000, 0.1408720000, 0.2181890000, 0.4096140000, 0.8836070000, 2.0580600000, 4.9689400000", \
                        "0.1096910000, 0.1408800000, 0.2181920000, 0.4096140000, 0.8836100000, 2.0580600000, 4.9689400000", \
                        "0.1099140000, 0.1409820000, 0.2182080000, 0.4096210000, 0.8836120000, 2.0580600000, 4.9689400000", \
                        "0.1301630000, 0.1570370000, 0.2267260000, 0.4101200000, 0.8836170000, 2.0580700000, 4.9689500000", \
                        "0.2124880000, 0.2442380000, 0.3157240000, 0.4755230000, 0.9004050000, 2.0580900000, 4.9689600000", \
                        "0.4304260000, 0.4778320000, 0.5741360000, 0.7628390000, 1.1587500000, 2.1499000000, 4.9690300000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012393800, 0.0030721100, 0.0076150100, 0.0188757000, 0.0467883000, 0.1159770000");
                    values("0.0337956000, 0.0408213000, 0.0581328000, 0.1009670000, 0.2077620000, 0.4736900000, 1.1337300000", \
                        "0.0332764000, 0.0404763000, 0.0579338000, 0.1008940000, 0.2077560000, 0.4737030000, 1.1337300000", \
                        "0.0341511000, 0.0406371000, 0.0573260000, 0.1006500000, 0.2077400000, 0.4737070000, 1.1337400000", \
                        "0.0532826000, 0.0603881000, 0.0756781000, 0.1098780000, 0.2082390000, 0.4737080000, 1.1337500000", \
                        "0.0971827000, 0.1088230000, 0.1328520000, 0.1783980000, 0.2623420000, 0.4853310000, 1.1337500000", \
                        "0.1949890000, 0.2159480000, 0.2576790000, 0.3328830000, 0.4605020000, 0.6799160000, 1.1948500000", \
                        "0.4301420000, 0.4701370000, 0.5467260000, 0.6768580000, 0.8860180000, 1.2246500000, 1.7942000000");
                }
            }
            internal_power () {
                related_pin : "B1";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012393800, 0.0030721100, 0.0076150100, 0.0188757000, 0.0467883000, 0.1159770000");
                    values("0.0097353600, 0.0107173216, 0.0131140992, 0.0189822272, 0.0334159040, 0.0689677760, 0.1562742400", \
                        "0.0095849600, 0.0105686656, 0.0129828992, 0.0188897472, 0.0333743040, 0.0689535360, 0.1562550400", \
                        "0.0094208160, 0.0103963936, 0.0128038592, 0.0187265472, 0.0332669440, 0.0689482560, 0.1564374400", \
                        "0.0093094880, 0.0102739296, 0.0126580992, 0.0185502272, 0.0330915840, 0.0688967360, 0.1566902400", \
                        "0.0092495520, 0.0102077856, 0.0125784192, 0.0184406272, 0.0329376640, 0.0687858560, 0.1570630400", \
                        "0.0092225600, 0.0101774976, 0.0125411392, 0.0183867072, 0.0328530240, 0.0686653760, 0.1572966400", \
                        "0.0092230080, 0.0101744896, 0.0125312192, 0.0183678272, 0.0328155840, 0.0685951360, 0.1572374400");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012393800, 0.0030721100, 0.0076150100, 0.0188757000, 0.0467883000, 0.1159770000");
                    values("-0.0009542896, -0.0018850272, -0.0042047568, -0.0100003616, -0.0244025424, -0.0601085296, -0.1486024723", \
                        "-0.0010043200, -0.0019107024, -0.0042101552, -0.0099871936, -0.0243777120, -0.0600937312, -0.1486478272", \
                        "-0.0011291472, -0.0020127840, -0.0042678112, -0.0099992256, -0.0243583392, -0.0600577280, -0.1486059666", \
                        "-0.0013366896, -0.0022130768, -0.0044373168, -0.0101039168, -0.0244007936, -0.0600615856, -0.1485903563", \
                        "-0.0015241264, -0.0024245408, -0.0046756784, -0.0103278336, -0.0245496016, -0.0601344544, -0.1486175232", \
                        "-0.0016357424, -0.0025565504, -0.0048497264, -0.0105624112, -0.0247991488, -0.0603116432, -0.1487097872", \
                        "-0.0016875712, -0.0026214256, -0.0049384096, -0.0106997456, -0.0250140928, -0.0605688048, -0.1489057120");
                }
            }
            timing () {
                related_pin : "B1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012393800, 0.0030721100, 0.0076150100, 0.0188757000, 0.0467883000, 0.1159770000");
                    values("0.1640010000, 0.1905140000, 0.2548700000, 0.4112210000, 0.7944380000, 1.7403300000, 4.0831400000", \
                        "0.1698870000, 0.1964930000, 0.2612760000, 0.4185870000, 0.8029220000, 1.7497000000, 4.0915800000", \
                        "0.1942410000, 0.2206350000, 0.2852240000, 0.4429340000, 0.8285960000, 1.7770200000, 4.1205800000", \
                        "0.2728330000, 0.2989430000, 0.3629450000, 0.5198820000, 0.9054930000, 1.8553500000, 4.2011400000", \
                        "0.5019300000, 0.5282630000, 0.5911710000, 0.7470880000, 1.1313900000, 2.0805800000, 4.4277000000", \
                        "1.0494800000, 1.0968500000, 1.1977600000, 1.3928100000, 1.7783700000, 2.7252400000, 5.0709600000", \
                        "2.2861500000, 2.3765500000, 2.5662100000, 2.9236400000, 3.5347200000, 4.5549600000, 6.8951000000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012393800, 0.0030721100, 0.0076150100, 0.0188757000, 0.0467883000, 0.1159770000");
                    values("0.0208494000, 0.0242611000, 0.0324989000, 0.0525458000, 0.1018060000, 0.2237310000, 0.5268140000", \
                        "0.0292859000, 0.0327516000, 0.0410738000, 0.0612275000, 0.1106540000, 0.2326750000, 0.5343300000", \
                        "0.0500845000, 0.0549963000, 0.0648914000, 0.0851491000, 0.1346970000, 0.2570150000, 0.5595960000", \
                        "0.0872556000, 0.0963251000, 0.1144250000, 0.1469940000, 0.2021010000, 0.3243800000, 0.6274040000", \
                        "0.1509320000, 0.1682320000, 0.2023780000, 0.2626490000, 0.3606410000, 0.5145530000, 0.8170920000", \
                        "0.2463750000, 0.2818340000, 0.3500510000, 0.4664360000, 0.6492080000, 0.9265770000, 1.3469400000", \
                        "0.3223140000, 0.4014270000, 0.5495140000, 0.7913430000, 1.1515400000, 1.6728900000, 2.4333000000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012393800, 0.0030721100, 0.0076150100, 0.0188757000, 0.0467883000, 0.1159770000");
                    values("0.1428730000, 0.1757030000, 0.2567290000, 0.4566150000, 0.9506750000, 2.1736000000, 5.2031500000", \
                        "0.1428680000, 0.1757040000, 0.2567300000, 0.4566160000, 0.9506740000, 2.1736000000, 5.2031600000", \
                        "0.1428540000, 0.1756950000, 0.2567190000, 0.4566190000, 0.9506760000, 2.1736000000, 5.2031500000", \
                        "0.1423760000, 0.1755200000, 0.2566840000, 0.4566240000, 0.9506810000, 2.1736000000, 5.2031600000", \
                        "0.1664670000, 0.1932970000, 0.2642650000, 0.4560740000, 0.9506930000, 2.1736100000, 5.2031600000", \
                        "0.3021540000, 0.3352930000, 0.4047740000, 0.5478180000, 0.9682800000, 2.1736400000, 5.2031800000", \
                        "0.6195520000, 0.6703590000, 0.7798230000, 0.9889680000, 1.3605500000, 2.2928400000, 5.2032400000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012393800, 0.0030721100, 0.0076150100, 0.0188757000, 0.0467883000, 0.1159770000");
                    values("0.0175291000, 0.0222288000, 0.0337490000, 0.0611398000, 0.1263940000, 0.2866660000, 0.6836100000", \
                        "0.0175935000, 0.0221384000, 0.0337108000, 0.0611345000, 0.1263910000, 0.2866490000, 0.6836040000", \
                        "0.0264132000, 0.0292663000, 0.0378423000, 0.0620085000, 0.1263950000, 0.2866680000, 0.6836370000", \
                        "0.0539567000, 0.0577829000, 0.0668196000, 0.0857645000, 0.1351470000, 0.2866840000, 0.6836300000", \
                        "0.1136220000, 0.1189990000, 0.1319800000, 0.1601110000, 0.2140130000, 0.3259620000, 0.6846850000", \
                        "0.2533340000, 0.2598560000, 0.2777300000, 0.3199100000, 0.4039800000, 0.5538250000, 0.8271060000", \
                        "0.6054710000, 0.6106820000, 0.6316690000, 0.6907540000, 0.8191250000, 1.0564300000, 1.4617600000");
                }
            }
        }
    }
}
