/* aoi22_1 at ss_n40C_1v60: written by tcl/char.tcl from ngspice runs on aoi22_1.rc.spice (aoi22_1); do not edit. */
library ("dulab_aoi22_1__ss_n40C_1v60") {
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
    cell ("aoi22_1") {
        leakage_power () {
            value : 1.508352e-08;
            when : "!A1&!A2&!B1&!B2";
        }
        leakage_power () {
            value : 9.785360e-08;
            when : "!A1&!A2&!B1&B2";
        }
        leakage_power () {
            value : 7.359827e-08;
            when : "!A1&!A2&B1&!B2";
        }
        leakage_power () {
            value : 7.899184e-04;
            when : "!A1&!A2&B1&B2";
        }
        leakage_power () {
            value : 9.792438e-08;
            when : "!A1&A2&!B1&!B2";
        }
        leakage_power () {
            value : 1.806848e-07;
            when : "!A1&A2&!B1&B2";
        }
        leakage_power () {
            value : 1.563940e-07;
            when : "!A1&A2&B1&!B2";
        }
        leakage_power () {
            value : 7.899184e-04;
            when : "!A1&A2&B1&B2";
        }
        leakage_power () {
            value : 7.344994e-08;
            when : "A1&!A2&!B1&!B2";
        }
        leakage_power () {
            value : 1.561818e-07;
            when : "A1&!A2&!B1&B2";
        }
        leakage_power () {
            value : 1.319168e-07;
            when : "A1&!A2&B1&!B2";
        }
        leakage_power () {
            value : 7.899184e-04;
            when : "A1&!A2&B1&B2";
        }
        leakage_power () {
            value : 1.871439e-06;
            when : "A1&A2&!B1&!B2";
        }
        leakage_power () {
            value : 3.970560e-04;
            when : "A1&A2&!B1&B2";
        }
        leakage_power () {
            value : 3.970560e-04;
            when : "A1&A2&B1&!B2";
        }
        leakage_power () {
            value : 7.899280e-04;
            when : "A1&A2&B1&B2";
        }
        area : 7.5072000000;
        cell_footprint : "dulab__aoi22";
        cell_leakage_power : 2.472906e-04;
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
            capacitance : 0.0023793031;
            rise_capacitance : 0.0023812000;
            fall_capacitance : 0.0023774062;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("-0.0021026400, -0.0020957280, -0.0020884000, -0.0020797920, -0.0020627680, -0.0020373280, -0.0020068160");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0028204640, 0.0028378240, 0.0028398880, 0.0028413280, 0.0028407840, 0.0028395840, 0.0028381440");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("A2") {
            direction : "input";
            capacitance : 0.0022609094;
            rise_capacitance : 0.0022724750;
            fall_capacitance : 0.0022493437;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("-0.0024268000, -0.0024207840, -0.0024179040, -0.0024180640, -0.0024176800, -0.0024175200, -0.0024173120");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0023918880, 0.0024098560, 0.0024130880, 0.0024151840, 0.0024156960, 0.0024161120, 0.0024163360");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("B1") {
            direction : "input";
            capacitance : 0.0024460219;
            rise_capacitance : 0.0024469562;
            fall_capacitance : 0.0024450875;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("-0.0020444000, -0.0020429120, -0.0020382240, -0.0020295360, -0.0020117600, -0.0019840320, -0.0019506720");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0029146240, 0.0029189600, 0.0029186720, 0.0029187040, 0.0029175840, 0.0029160800, 0.0029144000");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("B2") {
            direction : "input";
            capacitance : 0.0023957969;
            rise_capacitance : 0.0024065062;
            fall_capacitance : 0.0023850875;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("-0.0025504000, -0.0025478240, -0.0025468800, -0.0025472320, -0.0025471840, -0.0025474400, -0.0025477760");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0025385280, 0.0025447520, 0.0025454400, 0.0025463040, 0.0025462560, 0.0025466400, 0.0025467200");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "!((A1 & A2) | (B1 & B2))";
            max_capacitance : 0.0297679139;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                related_pin : "A1";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012908100, 0.0033323700, 0.0086029100, 0.0222094000, 0.0573362000, 0.1480200000");
                    values("0.0124676960, 0.0135088352, 0.0161688064, 0.0229588352, 0.0403636480, 0.0849696640, 0.1991824000", \
                        "0.0123715040, 0.0134254592, 0.0161086464, 0.0229511552, 0.0404462080, 0.0851517440, 0.1995456000", \
                        "0.0122045440, 0.0132538112, 0.0159468864, 0.0228233152, 0.0403806080, 0.0851808640, 0.1996736000", \
                        "0.0120806560, 0.0131117312, 0.0157777664, 0.0226365952, 0.0402362880, 0.0852088640, 0.1999984000", \
                        "0.0120565600, 0.0130780672, 0.0157179264, 0.0225249152, 0.0400662080, 0.0851906240, 0.2006096000", \
                        "0.0120949600, 0.0131101952, 0.0157400064, 0.0225241152, 0.0400110080, 0.0850895040, 0.2011920000", \
                        "0.0121579360, 0.0131660512, 0.0157881664, 0.0225540352, 0.0400047680, 0.0850837440, 0.2012512000");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012908100, 0.0033323700, 0.0086029100, 0.0222094000, 0.0573362000, 0.1480200000");
                    values("0.0020065120, 0.0010009792, -0.0015972736, -0.0083208928, -0.0256921280, -0.0705979200, -0.1865114400", \
                        "0.0019839040, 0.0009788672, -0.0016185536, -0.0083265088, -0.0256872160, -0.0705720960, -0.1865552960", \
                        "0.0019327840, 0.0009301632, -0.0016611936, -0.0083667968, -0.0257227040, -0.0706055040, -0.1865882720", \
                        "0.0018362560, 0.0008400352, -0.0017393696, -0.0084246688, -0.0257634560, -0.0706359040, -0.1866135840", \
                        "0.0017174560, 0.0007225632, -0.0018515456, -0.0085211008, -0.0258280960, -0.0706708800, -0.1866339360", \
                        "0.0016586560, 0.0006574592, -0.0019288096, -0.0086178368, -0.0259243040, -0.0707376960, -0.1866672320", \
                        "0.0016736320, 0.0006683072, -0.0019292256, -0.0086438208, -0.0259900160, -0.0708281440, -0.1867367840");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012908100, 0.0033323700, 0.0086029100, 0.0222094000, 0.0573362000, 0.1480200000");
                    values("0.2238120000, 0.2519140000, 0.3231280000, 0.5036980000, 0.9652120000, 2.1512900000, 5.2095700000", \
                        "0.2321030000, 0.2604920000, 0.3322770000, 0.5139180000, 0.9766080000, 2.1640500000, 5.2231200000", \
                        "0.2589760000, 0.2872880000, 0.3592460000, 0.5417960000, 1.0058800000, 2.1944700000, 5.2541500000", \
                        "0.3410300000, 0.3689050000, 0.4402840000, 0.6224200000, 1.0874700000, 2.2779900000, 5.3392400000", \
                        "0.5673610000, 0.5950610000, 0.6657920000, 0.8466300000, 1.3102600000, 2.5013500000, 5.5647800000", \
                        "1.1443800000, 1.1819100000, 1.2708800000, 1.4701600000, 1.9340100000, 3.1233000000, 6.1869200000", \
                        "2.5221100000, 2.5886200000, 2.7395800000, 3.0480600000, 3.6475400000, 4.8762700000, 7.9402300000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012908100, 0.0033323700, 0.0086029100, 0.0222094000, 0.0573362000, 0.1480200000");
                    values("0.0505084000, 0.0571980000, 0.0736885000, 0.1141560000, 0.2151440000, 0.4725130000, 1.1352700000", \
                        "0.0583201000, 0.0650165000, 0.0815302000, 0.1221540000, 0.2234170000, 0.4813130000, 1.1442300000", \
                        "0.0807081000, 0.0873140000, 0.1037560000, 0.1443320000, 0.2456220000, 0.5035270000, 1.1664100000", \
                        "0.1393230000, 0.1477320000, 0.1668410000, 0.2076710000, 0.3087000000, 0.5665700000, 1.2294800000", \
                        "0.2451810000, 0.2596860000, 0.2925430000, 0.3601480000, 0.4868900000, 0.7450810000, 1.4076400000", \
                        "0.4227790000, 0.4493250000, 0.5091230000, 0.6305110000, 0.8526980000, 1.2303000000, 1.9116600000", \
                        "0.6756110000, 0.7279720000, 0.8446910000, 1.0764800000, 1.4876000000, 2.1599300000, 3.2314200000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012908100, 0.0033323700, 0.0086029100, 0.0222094000, 0.0573362000, 0.1480200000");
                    values("0.1698060000, 0.2047220000, 0.2944760000, 0.5253170000, 1.1197000000, 2.6522700000, 6.6067200000", \
                        "0.1698100000, 0.2048640000, 0.2946960000, 0.5257260000, 1.1205600000, 2.6560200000, 6.6129700000", \
                        "0.1698210000, 0.2048230000, 0.2944700000, 0.5257150000, 1.1204500000, 2.6542900000, 6.6136200000", \
                        "0.1698560000, 0.2048830000, 0.2947200000, 0.5256470000, 1.1210400000, 2.6548500000, 6.6127000000", \
                        "0.1769830000, 0.2100050000, 0.2963240000, 0.5258410000, 1.1213500000, 2.6547700000, 6.6115400000", \
                        "0.2516500000, 0.2856290000, 0.3663130000, 0.5656070000, 1.1259800000, 2.6551500000, 6.6134000000", \
                        "0.4663420000, 0.5120720000, 0.6135970000, 0.8327660000, 1.3289600000, 2.7013900000, 6.6126400000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012908100, 0.0033323700, 0.0086029100, 0.0222094000, 0.0573362000, 0.1480200000");
                    values("0.0523886000, 0.0598839000, 0.0792556000, 0.1290810000, 0.2578000000, 0.5917130000, 1.4553500000", \
                        "0.0517789000, 0.0594002000, 0.0789452000, 0.1289530000, 0.2577900000, 0.5919540000, 1.4563900000", \
                        "0.0514352000, 0.0586369000, 0.0777988000, 0.1285940000, 0.2577290000, 0.5918740000, 1.4563200000", \
                        "0.0724402000, 0.0786075000, 0.0931353000, 0.1346880000, 0.2573800000, 0.5918250000, 1.4562600000", \
                        "0.1288350000, 0.1381110000, 0.1593590000, 0.2047430000, 0.3009620000, 0.5962260000, 1.4561900000", \
                        "0.2519280000, 0.2677350000, 0.3029960000, 0.3749410000, 0.5105030000, 0.7633450000, 1.4851300000", \
                        "0.5385120000, 0.5670200000, 0.6279670000, 0.7487180000, 0.9665290000, 1.3470000000, 2.0244900000");
                }
            }
            internal_power () {
                related_pin : "A2";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012908100, 0.0033323700, 0.0086029100, 0.0222094000, 0.0573362000, 0.1480200000");
                    values("0.0143266720, 0.0153533632, 0.0179854464, 0.0247513152, 0.0421361280, 0.0866672640, 0.2006720000", \
                        "0.0142705600, 0.0153020032, 0.0179454464, 0.0247421952, 0.0421948480, 0.0868304640, 0.2010112000", \
                        "0.0141927520, 0.0152218432, 0.0178739264, 0.0246836352, 0.0421687680, 0.0868784640, 0.2011440000", \
                        "0.0141446720, 0.0151658432, 0.0178088064, 0.0246173952, 0.0421298880, 0.0869904640, 0.2015376000", \
                        "0.0141658240, 0.0151836032, 0.0178139264, 0.0245985152, 0.0420911680, 0.0871184640, 0.2022992000", \
                        "0.0142406880, 0.0152562432, 0.0178795264, 0.0246591552, 0.0421231680, 0.0871520640, 0.2031152000", \
                        "0.0143377920, 0.0153428032, 0.0179622464, 0.0247255552, 0.0421649280, 0.0872400640, 0.2033328000");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012908100, 0.0033323700, 0.0086029100, 0.0222094000, 0.0573362000, 0.1480200000");
                    values("0.0019722880, 0.0009664032, -0.0016325376, -0.0083555008, -0.0257301120, -0.0706358080, -0.1865605600", \
                        "0.0019496800, 0.0009443392, -0.0016538176, -0.0083645408, -0.0257257280, -0.0706111840, -0.1865945440", \
                        "0.0019120480, 0.0009074272, -0.0016884096, -0.0083980448, -0.0257589600, -0.0706437600, -0.1866279040", \
                        "0.0018480480, 0.0008476352, -0.0017400416, -0.0084363328, -0.0257881120, -0.0706691840, -0.1866513280", \
                        "0.0017746880, 0.0007755392, -0.0018080896, -0.0084951968, -0.0258264160, -0.0706888480, -0.1866653920", \
                        "0.0017504160, 0.0007466912, -0.0018456736, -0.0085479328, -0.0258803840, -0.0707268320, -0.1866812480", \
                        "0.0017807840, 0.0007742912, -0.0018257696, -0.0085476128, -0.0259092160, -0.0707752800, -0.1867207840");
                }
            }
            timing () {
                related_pin : "A2";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012908100, 0.0033323700, 0.0086029100, 0.0222094000, 0.0573362000, 0.1480200000");
                    values("0.2663730000, 0.2946620000, 0.3664440000, 0.5493070000, 1.0167900000, 2.2176600000, 5.3134100000", \
                        "0.2755570000, 0.3039340000, 0.3760090000, 0.5593210000, 1.0275100000, 2.2296100000, 5.3258500000", \
                        "0.3044710000, 0.3328280000, 0.4050820000, 0.5888420000, 1.0576300000, 2.2601600000, 5.3566300000", \
                        "0.3879820000, 0.4161730000, 0.4883050000, 0.6720810000, 1.1414300000, 2.3449100000, 5.4421700000", \
                        "0.6144190000, 0.6425570000, 0.7144010000, 0.8976690000, 1.3665100000, 2.5704000000, 5.6688300000", \
                        "1.2072900000, 1.2423200000, 1.3268400000, 1.5211400000, 1.9902800000, 3.1933900000, 6.2920800000", \
                        "2.6352300000, 2.6937600000, 2.8300800000, 3.1205800000, 3.7074400000, 4.9433200000, 8.0431700000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012908100, 0.0033323700, 0.0086029100, 0.0222094000, 0.0573362000, 0.1480200000");
                    values("0.0561615000, 0.0628470000, 0.0793405000, 0.1198360000, 0.2209020000, 0.4783390000, 1.1411500000", \
                        "0.0643732000, 0.0710612000, 0.0875668000, 0.1281430000, 0.2294040000, 0.4872870000, 1.1501600000", \
                        "0.0853700000, 0.0920277000, 0.1085220000, 0.1491130000, 0.2504030000, 0.5082980000, 1.1712000000", \
                        "0.1396560000, 0.1473410000, 0.1654870000, 0.2069850000, 0.3085150000, 0.5665660000, 1.2295500000", \
                        "0.2517930000, 0.2639930000, 0.2917940000, 0.3502480000, 0.4687220000, 0.7301260000, 1.3938600000", \
                        "0.4594020000, 0.4817670000, 0.5325170000, 0.6360330000, 0.8272890000, 1.1675700000, 1.8537600000", \
                        "0.8053700000, 0.8504230000, 0.9517160000, 1.1537700000, 1.5129000000, 2.0982800000, 3.0523800000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012908100, 0.0033323700, 0.0086029100, 0.0222094000, 0.0573362000, 0.1480200000");
                    values("0.2004380000, 0.2361740000, 0.3276080000, 0.5620110000, 1.1644100000, 2.7162100000, 6.7186200000", \
                        "0.2004380000, 0.2362790000, 0.3278170000, 0.5623890000, 1.1656500000, 2.7194800000, 6.7254500000", \
                        "0.2004440000, 0.2363110000, 0.3275670000, 0.5624990000, 1.1656300000, 2.7182500000, 6.7252700000", \
                        "0.2004580000, 0.2362940000, 0.3278530000, 0.5625270000, 1.1651500000, 2.7186500000, 6.7252600000", \
                        "0.2038110000, 0.2384330000, 0.3281520000, 0.5624960000, 1.1652800000, 2.7199400000, 6.7255700000", \
                        "0.2714700000, 0.3053080000, 0.3873330000, 0.5946230000, 1.1690700000, 2.7193300000, 6.7244300000", \
                        "0.4821410000, 0.5270120000, 0.6264940000, 0.8507500000, 1.3563000000, 2.7598200000, 6.7254000000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012908100, 0.0033323700, 0.0086029100, 0.0222094000, 0.0573362000, 0.1480200000");
                    values("0.0519221000, 0.0594983000, 0.0789998000, 0.1289770000, 0.2577800000, 0.5917050000, 1.4553700000", \
                        "0.0516697000, 0.0592737000, 0.0788233000, 0.1288790000, 0.2577590000, 0.5920840000, 1.4563700000", \
                        "0.0516135000, 0.0589990000, 0.0783380000, 0.1287060000, 0.2577310000, 0.5918170000, 1.4558700000", \
                        "0.0637223000, 0.0702149000, 0.0866695000, 0.1322430000, 0.2576630000, 0.5919040000, 1.4561900000", \
                        "0.1043100000, 0.1123020000, 0.1314230000, 0.1759250000, 0.2838360000, 0.5954010000, 1.4558300000", \
                        "0.1996890000, 0.2124700000, 0.2417330000, 0.3028050000, 0.4264010000, 0.7000020000, 1.4763200000", \
                        "0.4231590000, 0.4459790000, 0.4964250000, 0.5966760000, 0.7797700000, 1.1152400000, 1.8221200000");
                }
            }
            internal_power () {
                related_pin : "B1";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012908100, 0.0033323700, 0.0086029100, 0.0222094000, 0.0573362000, 0.1480200000");
                    values("0.0108086880, 0.0118507232, 0.0145121664, 0.0213026752, 0.0387215680, 0.0833248640, 0.1975248000", \
                        "0.0106645600, 0.0117141312, 0.0144001664, 0.0212357952, 0.0387036480, 0.0833619840, 0.1976976000", \
                        "0.0104441120, 0.0114932512, 0.0141966464, 0.0210729152, 0.0386145280, 0.0833866240, 0.1978288000", \
                        "0.0102613440, 0.0112940992, 0.0139644864, 0.0208295552, 0.0384263680, 0.0833800640, 0.1981280000", \
                        "0.0101680000, 0.0111904992, 0.0138342464, 0.0206441152, 0.0381873280, 0.0833029440, 0.1986864000", \
                        "0.0101286560, 0.0111453312, 0.0137766464, 0.0205561152, 0.0380351680, 0.0831085440, 0.1991808000", \
                        "0.0101225120, 0.0111336512, 0.0137563264, 0.0205218752, 0.0379492480, 0.0829675840, 0.1990912000");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012908100, 0.0033323700, 0.0086029100, 0.0222094000, 0.0573362000, 0.1480200000");
                    values("-0.0004199328, -0.0014194176, -0.0040172000, -0.0107505840, -0.0281572128, -0.0730856992, -0.1890698512", \
                        "-0.0004595216, -0.0014438288, -0.0040223456, -0.0107394384, -0.0281383808, -0.0730928192, -0.1891650896", \
                        "-0.0005632384, -0.0015253373, -0.0040654464, -0.0107420096, -0.0281123760, -0.0730519808, -0.1891178384", \
                        "-0.0007532342, -0.0017046338, -0.0042097774, -0.0108222432, -0.0281345664, -0.0730391216, -0.1890885200", \
                        "-0.0009564848, -0.0019249008, -0.0044428272, -0.0110255158, -0.0282575600, -0.0730902656, -0.1890998512", \
                        "-0.0010858976, -0.0020732720, -0.0046323696, -0.0112681216, -0.0284936114, -0.0732414035, -0.1891693600", \
                        "-0.0011479984, -0.0021461696, -0.0047312864, -0.0114192704, -0.0287239168, -0.0734906558, -0.1893368914");
                }
            }
            timing () {
                related_pin : "B1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012908100, 0.0033323700, 0.0086029100, 0.0222094000, 0.0573362000, 0.1480200000");
                    values("0.1818020000, 0.2098070000, 0.2808070000, 0.4608870000, 0.9214750000, 2.1066200000, 5.1648700000", \
                        "0.1881050000, 0.2164460000, 0.2881500000, 0.4694390000, 0.9313670000, 2.1178600000, 5.1767400000", \
                        "0.2113030000, 0.2395950000, 0.3115660000, 0.4940040000, 0.9576710000, 2.1455600000, 5.2051800000", \
                        "0.2883510000, 0.3162140000, 0.3875140000, 0.5695100000, 1.0342900000, 2.2243300000, 5.2855900000", \
                        "0.5179100000, 0.5444370000, 0.6146040000, 0.7949680000, 1.2581600000, 2.4489100000, 5.5124600000", \
                        "1.0809300000, 1.1276300000, 1.2324000000, 1.4433500000, 1.9032900000, 3.0909000000, 6.1543100000", \
                        "2.3489600000, 2.4372100000, 2.6329500000, 3.0167500000, 3.6941300000, 4.9176900000, 7.9746300000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012908100, 0.0033323700, 0.0086029100, 0.0222094000, 0.0573362000, 0.1480200000");
                    values("0.0344311000, 0.0404471000, 0.0557379000, 0.0947771000, 0.1949650000, 0.4533080000, 1.1202600000", \
                        "0.0423456000, 0.0484863000, 0.0639069000, 0.1030450000, 0.2032730000, 0.4616130000, 1.1285800000", \
                        "0.0647638000, 0.0708616000, 0.0862618000, 0.1255670000, 0.2259210000, 0.4841900000, 1.1511700000", \
                        "0.1101560000, 0.1209530000, 0.1440950000, 0.1889920000, 0.2892330000, 0.5475180000, 1.2141200000", \
                        "0.1870180000, 0.2066500000, 0.2484040000, 0.3274610000, 0.4648950000, 0.7262090000, 1.3928200000", \
                        "0.3048160000, 0.3427130000, 0.4217880000, 0.5674140000, 0.8118450000, 1.2064500000, 1.8967600000", \
                        "0.4237920000, 0.5030850000, 0.6645330000, 0.9503050000, 1.4082000000, 2.1148000000, 3.2101700000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012908100, 0.0033323700, 0.0086029100, 0.0222094000, 0.0573362000, 0.1480200000");
                    values("0.1677400000, 0.2027270000, 0.2926500000, 0.5236910000, 1.1184300000, 2.6517000000, 6.6079700000", \
                        "0.1677220000, 0.2028930000, 0.2928030000, 0.5241090000, 1.1190200000, 2.6532700000, 6.6121100000", \
                        "0.1676570000, 0.2028610000, 0.2926150000, 0.5239550000, 1.1190800000, 2.6530800000, 6.6120900000", \
                        "0.1668440000, 0.2024250000, 0.2927540000, 0.5240950000, 1.1190300000, 2.6532000000, 6.6120800000", \
                        "0.1855330000, 0.2159550000, 0.2971200000, 0.5236990000, 1.1190400000, 2.6535700000, 6.6125200000", \
                        "0.3269800000, 0.3601290000, 0.4322380000, 0.5997920000, 1.1279100000, 2.6535600000, 6.6108000000", \
                        "0.6603410000, 0.7109870000, 0.8249280000, 1.0493300000, 1.4703000000, 2.7241200000, 6.6128000000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012908100, 0.0033323700, 0.0086029100, 0.0222094000, 0.0573362000, 0.1480200000");
                    values("0.0397583000, 0.0476668000, 0.0677876000, 0.1188660000, 0.2497050000, 0.5869670000, 1.4574300000", \
                        "0.0396490000, 0.0476059000, 0.0677481000, 0.1188600000, 0.2497040000, 0.5873370000, 1.4579600000", \
                        "0.0429611000, 0.0497107000, 0.0681135000, 0.1187660000, 0.2497020000, 0.5873100000, 1.4583400000", \
                        "0.0703491000, 0.0763328000, 0.0906569000, 0.1293750000, 0.2499570000, 0.5873210000, 1.4579100000", \
                        "0.1355820000, 0.1437790000, 0.1632410000, 0.2069770000, 0.3007340000, 0.5937000000, 1.4585700000", \
                        "0.2840400000, 0.2953710000, 0.3238880000, 0.3880740000, 0.5184270000, 0.7697290000, 1.4919300000", \
                        "0.6426310000, 0.6577980000, 0.6981120000, 0.7917170000, 0.9924660000, 1.3597700000, 2.0384000000");
                }
            }
            internal_power () {
                related_pin : "B2";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012908100, 0.0033323700, 0.0086029100, 0.0222094000, 0.0573362000, 0.1480200000");
                    values("0.0128458080, 0.0138735232, 0.0165064064, 0.0232727552, 0.0406756480, 0.0852135040, 0.1992128000", \
                        "0.0127508960, 0.0137764512, 0.0164203264, 0.0232084352, 0.0406436480, 0.0852594240, 0.1994144000", \
                        "0.0126248160, 0.0136524992, 0.0163136064, 0.0231191552, 0.0405940480, 0.0852843840, 0.1995568000", \
                        "0.0125132320, 0.0135352992, 0.0161822464, 0.0229962752, 0.0405103680, 0.0853703040, 0.1999152000", \
                        "0.0124630560, 0.0134788672, 0.0161128064, 0.0229026752, 0.0404014080, 0.0854346240, 0.2006272000", \
                        "0.0124591200, 0.0134709792, 0.0160940864, 0.0228679552, 0.0403348480, 0.0853746240, 0.2013408000", \
                        "0.0124856160, 0.0134920352, 0.0161124864, 0.0228754752, 0.0402993280, 0.0853199040, 0.2014272000");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012908100, 0.0033323700, 0.0086029100, 0.0222094000, 0.0573362000, 0.1480200000");
                    values("-0.0004766320, -0.0014803584, -0.0040825328, -0.0108192400, -0.0282296352, -0.0731571104, -0.1891502528", \
                        "-0.0004982384, -0.0014880752, -0.0040764336, -0.0108005008, -0.0282032704, -0.0731594032, -0.1892325600", \
                        "-0.0005703774, -0.0015438595, -0.0041023280, -0.0107935664, -0.0281730496, -0.0731169712, -0.1891846336", \
                        "-0.0007250290, -0.0016875182, -0.0042143232, -0.0108528138, -0.0281851376, -0.0731000256, -0.1891539568", \
                        "-0.0009005184, -0.0018769184, -0.0044115120, -0.0110219764, -0.0282850115, -0.0731400352, -0.1891604128", \
                        "-0.0010141136, -0.0020060496, -0.0045746112, -0.0112291248, -0.0284850373, -0.0732657973, -0.1892179696", \
                        "-0.0010790896, -0.0020792800, -0.0046662848, -0.0113619184, -0.0286831536, -0.0734794146, -0.1893593418");
                }
            }
            timing () {
                related_pin : "B2";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012908100, 0.0033323700, 0.0086029100, 0.0222094000, 0.0573362000, 0.1480200000");
                    values("0.2270840000, 0.2553380000, 0.3269600000, 0.5093200000, 0.9757830000, 2.1751900000, 5.2693200000", \
                        "0.2344920000, 0.2628270000, 0.3348390000, 0.5177880000, 0.9850560000, 2.1856200000, 5.2799400000", \
                        "0.2598440000, 0.2882170000, 0.3605230000, 0.5440760000, 1.0122200000, 2.2134700000, 5.3081600000", \
                        "0.3382630000, 0.3665030000, 0.4386180000, 0.6222410000, 1.0911400000, 2.2935300000, 5.3890500000", \
                        "0.5667950000, 0.5947900000, 0.6664780000, 0.8493940000, 1.3177000000, 2.5206700000, 5.6174200000", \
                        "1.1653200000, 1.2061600000, 1.3004400000, 1.4979400000, 1.9641100000, 3.1652000000, 6.2620300000", \
                        "2.5112700000, 2.5868700000, 2.7601200000, 3.1152000000, 3.7674100000, 4.9927200000, 8.0845000000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012908100, 0.0033323700, 0.0086029100, 0.0222094000, 0.0573362000, 0.1480200000");
                    values("0.0415109000, 0.0475670000, 0.0628831000, 0.1018400000, 0.2020390000, 0.4604330000, 1.1277800000", \
                        "0.0499409000, 0.0560791000, 0.0715069000, 0.1106000000, 0.2107820000, 0.4690840000, 1.1360600000", \
                        "0.0709512000, 0.0772032000, 0.0927996000, 0.1320980000, 0.2324090000, 0.4906770000, 1.1577700000", \
                        "0.1178570000, 0.1266870000, 0.1465810000, 0.1897600000, 0.2905910000, 0.5490810000, 1.2163400000", \
                        "0.2073930000, 0.2230950000, 0.2571510000, 0.3236410000, 0.4486250000, 0.7123160000, 1.3803800000", \
                        "0.3629700000, 0.3939480000, 0.4599040000, 0.5832840000, 0.7928110000, 1.1461000000, 1.8392800000", \
                        "0.5839700000, 0.6514200000, 0.7911850000, 1.0414800000, 1.4427600000, 2.0580100000, 3.0326700000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012908100, 0.0033323700, 0.0086029100, 0.0222094000, 0.0573362000, 0.1480200000");
                    values("0.2004240000, 0.2361690000, 0.3276110000, 0.5620230000, 1.1644400000, 2.7162100000, 6.7186200000", \
                        "0.2004180000, 0.2362580000, 0.3277920000, 0.5625860000, 1.1652100000, 2.7183300000, 6.7253200000", \
                        "0.2004120000, 0.2363080000, 0.3275670000, 0.5625870000, 1.1656200000, 2.7188800000, 6.7252500000", \
                        "0.2002680000, 0.2362030000, 0.3277790000, 0.5625200000, 1.1658600000, 2.7183700000, 6.7248700000", \
                        "0.2078180000, 0.2413080000, 0.3282940000, 0.5623960000, 1.1654000000, 2.7193800000, 6.7255900000", \
                        "0.3379490000, 0.3707210000, 0.4425230000, 0.6222010000, 1.1712900000, 2.7186600000, 6.7246700000", \
                        "0.6612690000, 0.7153790000, 0.8309370000, 1.0589100000, 1.4902200000, 2.7758400000, 6.7251500000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012908100, 0.0033323700, 0.0086029100, 0.0222094000, 0.0573362000, 0.1480200000");
                    values("0.0404692000, 0.0482240000, 0.0680800000, 0.1189220000, 0.2497060000, 0.5869670000, 1.4574400000", \
                        "0.0404450000, 0.0482068000, 0.0680610000, 0.1189120000, 0.2497090000, 0.5872470000, 1.4584700000", \
                        "0.0416435000, 0.0490058000, 0.0682164000, 0.1189390000, 0.2497090000, 0.5872520000, 1.4582900000", \
                        "0.0575772000, 0.0640561000, 0.0804988000, 0.1248960000, 0.2500840000, 0.5873370000, 1.4585400000", \
                        "0.1043680000, 0.1121490000, 0.1305560000, 0.1743470000, 0.2807770000, 0.5917490000, 1.4580700000", \
                        "0.2160240000, 0.2273600000, 0.2536480000, 0.3109570000, 0.4307410000, 0.7028190000, 1.4805200000", \
                        "0.4893330000, 0.5049520000, 0.5434210000, 0.6271890000, 0.7991560000, 1.1251300000, 1.8349400000");
                }
            }
        }
    }
}
