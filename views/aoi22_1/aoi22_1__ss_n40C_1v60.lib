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
            value : 1.505710e-08;
            when : "!A1&!A2&!B1&!B2";
        }
        leakage_power () {
            value : 9.782426e-08;
            when : "!A1&!A2&!B1&B2";
        }
        leakage_power () {
            value : 7.319670e-08;
            when : "!A1&!A2&B1&!B2";
        }
        leakage_power () {
            value : 7.899184e-04;
            when : "!A1&!A2&B1&B2";
        }
        leakage_power () {
            value : 9.785477e-08;
            when : "!A1&A2&!B1&!B2";
        }
        leakage_power () {
            value : 1.806848e-07;
            when : "!A1&A2&!B1&B2";
        }
        leakage_power () {
            value : 1.561368e-07;
            when : "!A1&A2&B1&!B2";
        }
        leakage_power () {
            value : 7.899184e-04;
            when : "!A1&A2&B1&B2";
        }
        leakage_power () {
            value : 7.311966e-08;
            when : "A1&!A2&!B1&!B2";
        }
        leakage_power () {
            value : 1.562359e-07;
            when : "A1&!A2&!B1&B2";
        }
        leakage_power () {
            value : 1.318500e-07;
            when : "A1&!A2&B1&!B2";
        }
        leakage_power () {
            value : 7.899184e-04;
            when : "A1&!A2&B1&B2";
        }
        leakage_power () {
            value : 1.871119e-06;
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
            value : 7.899264e-04;
            when : "A1&A2&B1&B2";
        }
        area : 7.5072000000;
        cell_footprint : "dulab__aoi22";
        cell_leakage_power : 2.472904e-04;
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
            capacitance : 0.0023792094;
            rise_capacitance : 0.0023811125;
            fall_capacitance : 0.0023773062;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("-0.0021027840, -0.0020957760, -0.0020883680, -0.0020797920, -0.0020628000, -0.0020373600, -0.0020068480");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0028206080, 0.0028377920, 0.0028398880, 0.0028413120, 0.0028407840, 0.0028395840, 0.0028381440");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("A2") {
            direction : "input";
            capacitance : 0.0022608469;
            rise_capacitance : 0.0022724250;
            fall_capacitance : 0.0022492687;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("-0.0024267840, -0.0024207840, -0.0024179040, -0.0024180800, -0.0024176800, -0.0024175360, -0.0024173120");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0023921120, 0.0024099360, 0.0024130880, 0.0024151680, 0.0024156960, 0.0024161120, 0.0024163520");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("B1") {
            direction : "input";
            capacitance : 0.0023939125;
            rise_capacitance : 0.0023948250;
            fall_capacitance : 0.0023930000;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("-0.0017894240, -0.0017872160, -0.0017815680, -0.0017708160, -0.0017495680, -0.0017169280, -0.0016776320");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0028936640, 0.0028983520, 0.0028981280, 0.0028980960, 0.0028969120, 0.0028952160, 0.0028936160");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("B2") {
            direction : "input";
            capacitance : 0.0023166531;
            rise_capacitance : 0.0023276000;
            fall_capacitance : 0.0023057063;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("-0.0024869600, -0.0024836960, -0.0024825600, -0.0024827200, -0.0024826240, -0.0024827200, -0.0024830560");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0024738880, 0.0024802560, 0.0024809600, 0.0024818080, 0.0024817760, 0.0024820800, 0.0024822880");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "!((A1 & A2) | (B1 & B2))";
            max_capacitance : 0.0296052061;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                related_pin : "A1";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012908100, 0.0033323700, 0.0086029100, 0.0222094000, 0.0573362000, 0.1480200000");
                    values("0.0125833600, 0.0136227712, 0.0162830464, 0.0230772352, 0.0404833280, 0.0850843840, 0.1992944000", \
                        "0.0124917120, 0.0135404672, 0.0162249664, 0.0230666752, 0.0405494080, 0.0852034240, 0.1995232000", \
                        "0.0123300960, 0.0133793632, 0.0160700864, 0.0229503552, 0.0405044480, 0.0852909440, 0.1997296000", \
                        "0.0122070080, 0.0132417792, 0.0159083264, 0.0227713152, 0.0403686080, 0.0853383040, 0.2000736000", \
                        "0.0121854240, 0.0132095872, 0.0158507264, 0.0226586752, 0.0402062080, 0.0853357440, 0.2007328000", \
                        "0.0122299840, 0.0132492192, 0.0158776064, 0.0226567552, 0.0401390080, 0.0852317440, 0.2013360000", \
                        "0.0123006560, 0.0133174272, 0.0159406464, 0.0227076352, 0.0401588480, 0.0851875840, 0.2013856000");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012908100, 0.0033323700, 0.0086029100, 0.0222094000, 0.0573362000, 0.1480200000");
                    values("0.0023905120, 0.0013852992, -0.0012128896, -0.0079362048, -0.0253071200, -0.0702110400, -0.1861231520", \
                        "0.0023680160, 0.0013631072, -0.0012341536, -0.0079484288, -0.0253076160, -0.0701796640, -0.1861664640", \
                        "0.0023179520, 0.0013152832, -0.0012763136, -0.0079839328, -0.0253403520, -0.0702200640, -0.1861940320", \
                        "0.0022232800, 0.0012266912, -0.0013532896, -0.0080412768, -0.0253794720, -0.0702496800, -0.1862244320", \
                        "0.0021054720, 0.0011103552, -0.0014641696, -0.0081356448, -0.0254430880, -0.0702854720, -0.1862456480", \
                        "0.0020464480, 0.0010452192, -0.0015412416, -0.0082287808, -0.0255359040, -0.0703501600, -0.1862801120", \
                        "0.0020614240, 0.0010562912, -0.0015414496, -0.0082527968, -0.0255989760, -0.0704375200, -0.1863474720");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012908100, 0.0033323700, 0.0086029100, 0.0222094000, 0.0573362000, 0.1480200000");
                    values("0.2315500000, 0.2597350000, 0.3311720000, 0.5122240000, 0.9744960000, 2.1621200000, 5.2240000000", \
                        "0.2399430000, 0.2683520000, 0.3403440000, 0.5223420000, 0.9855150000, 2.1736700000, 5.2337000000", \
                        "0.2669160000, 0.2952930000, 0.3674690000, 0.5503740000, 1.0150500000, 2.2047400000, 5.2662100000", \
                        "0.3489550000, 0.3770090000, 0.4486110000, 0.6311720000, 1.0968400000, 2.2886800000, 5.3526100000", \
                        "0.5753210000, 0.6031290000, 0.6741230000, 0.8553690000, 1.3197500000, 2.5121900000, 5.5788500000", \
                        "1.1556800000, 1.1928800000, 1.2808800000, 1.4788700000, 1.9428600000, 3.1336100000, 6.2002100000", \
                        "2.5430400000, 2.6086100000, 2.7568000000, 3.0617500000, 3.6578300000, 4.8847900000, 7.9520600000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012908100, 0.0033323700, 0.0086029100, 0.0222094000, 0.0573362000, 0.1480200000");
                    values("0.0512806000, 0.0579756000, 0.0744873000, 0.1149930000, 0.2160190000, 0.4734180000, 1.1362000000", \
                        "0.0590940000, 0.0657990000, 0.0823315000, 0.1228930000, 0.2240640000, 0.4814020000, 1.1425800000", \
                        "0.0814702000, 0.0880872000, 0.1045570000, 0.1451360000, 0.2464100000, 0.5041010000, 1.1658400000", \
                        "0.1404260000, 0.1487780000, 0.1677510000, 0.2085070000, 0.3095300000, 0.5673200000, 1.2297800000", \
                        "0.2472750000, 0.2616340000, 0.2942280000, 0.3615290000, 0.4878790000, 0.7459410000, 1.4082100000", \
                        "0.4268080000, 0.4530380000, 0.5123160000, 0.6331830000, 0.8545800000, 1.2316900000, 1.9125600000", \
                        "0.6838640000, 0.7354920000, 0.8509660000, 1.0817300000, 1.4912700000, 2.1626800000, 3.2334900000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012908100, 0.0033323700, 0.0086029100, 0.0222094000, 0.0573362000, 0.1480200000");
                    values("0.1770670000, 0.2120090000, 0.3018990000, 0.5330260000, 1.1280700000, 2.6622700000, 6.6207000000", \
                        "0.1770700000, 0.2120100000, 0.3018950000, 0.5330270000, 1.1280700000, 2.6622700000, 6.6206900000", \
                        "0.1770780000, 0.2120110000, 0.3018860000, 0.5330290000, 1.1280700000, 2.6622700000, 6.6207000000", \
                        "0.1771130000, 0.2120350000, 0.3018830000, 0.5330350000, 1.1280700000, 2.6622700000, 6.6207000000", \
                        "0.1834020000, 0.2164450000, 0.3031000000, 0.5330220000, 1.1281400000, 2.6623200000, 6.6207000000", \
                        "0.2573520000, 0.2904560000, 0.3710300000, 0.5711170000, 1.1325300000, 2.6623500000, 6.6207100000", \
                        "0.4728150000, 0.5171380000, 0.6173050000, 0.8365320000, 1.3323900000, 2.7060300000, 6.6207700000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012908100, 0.0033323700, 0.0086029100, 0.0222094000, 0.0573362000, 0.1480200000");
                    values("0.0543536000, 0.0618617000, 0.0813071000, 0.1312870000, 0.2600980000, 0.5940030000, 1.4576400000", \
                        "0.0537416000, 0.0613829000, 0.0809976000, 0.1311430000, 0.2600680000, 0.5940040000, 1.4576500000", \
                        "0.0532471000, 0.0604819000, 0.0798137000, 0.1307930000, 0.2600290000, 0.5939930000, 1.4576500000", \
                        "0.0742151000, 0.0802578000, 0.0947866000, 0.1366570000, 0.2596420000, 0.5939980000, 1.4576600000", \
                        "0.1320310000, 0.1409770000, 0.1618640000, 0.2067720000, 0.3028300000, 0.5981830000, 1.4576800000", \
                        "0.2580730000, 0.2731440000, 0.3074370000, 0.3782630000, 0.5127660000, 0.7649510000, 1.4864000000", \
                        "0.5504130000, 0.5771010000, 0.6362780000, 0.7543430000, 0.9700630000, 1.3488200000, 2.0255100000");
                }
            }
            internal_power () {
                related_pin : "A2";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012908100, 0.0033323700, 0.0086029100, 0.0222094000, 0.0573362000, 0.1480200000");
                    values("0.0144409760, 0.0154626432, 0.0180974464, 0.0248674752, 0.0422537280, 0.0867808640, 0.2007760000", \
                        "0.0143861600, 0.0154128832, 0.0180585664, 0.0248533952, 0.0422958080, 0.0868704640, 0.2009568000", \
                        "0.0143118720, 0.0153423232, 0.0179926464, 0.0248089152, 0.0422932480, 0.0869872640, 0.2011936000", \
                        "0.0142670400, 0.0152922432, 0.0179361664, 0.0247489152, 0.0422636480, 0.0871168640, 0.2016160000", \
                        "0.0142928320, 0.0153132032, 0.0179451264, 0.0247321152, 0.0422319680, 0.0872624640, 0.2024416000", \
                        "0.0143747360, 0.0153920832, 0.0180156864, 0.0247868352, 0.0422502080, 0.0872992640, 0.2032832000", \
                        "0.0144802240, 0.0154956032, 0.0181161664, 0.0248789952, 0.0423228480, 0.0873360640, 0.2034928000");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012908100, 0.0033323700, 0.0086029100, 0.0222094000, 0.0573362000, 0.1480200000");
                    values("0.0023564000, 0.0013505792, -0.0012482016, -0.0079708608, -0.0253445600, -0.0702486400, -0.1861718880", \
                        "0.0023338560, 0.0013285472, -0.0012694336, -0.0079835648, -0.0253411040, -0.0702139040, -0.1862074240", \
                        "0.0022968320, 0.0012919232, -0.0013036736, -0.0080163808, -0.0253772000, -0.0702592480, -0.1862380480", \
                        "0.0022342240, 0.0012335872, -0.0013544096, -0.0080545728, -0.0254051040, -0.0702834720, -0.1862623680", \
                        "0.0021618560, 0.0011623552, -0.0014215296, -0.0081109248, -0.0254424320, -0.0703050720, -0.1862770240", \
                        "0.0021377920, 0.0011339872, -0.0014588736, -0.0081600288, -0.0254925600, -0.0703396160, -0.1862952800", \
                        "0.0021685920, 0.0011621152, -0.0014381856, -0.0081567488, -0.0255180480, -0.0703843680, -0.1863308000");
                }
            }
            timing () {
                related_pin : "A2";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012908100, 0.0033323700, 0.0086029100, 0.0222094000, 0.0573362000, 0.1480200000");
                    values("0.2743520000, 0.3026170000, 0.3746510000, 0.5579630000, 1.0262100000, 2.2286200000, 5.3280000000", \
                        "0.2835610000, 0.3119460000, 0.3842180000, 0.5678840000, 1.0365500000, 2.2392300000, 5.3361700000", \
                        "0.3125290000, 0.3409710000, 0.4134110000, 0.5975580000, 1.0669300000, 2.2705500000, 5.3687200000", \
                        "0.3960830000, 0.4244420000, 0.4967650000, 0.6809620000, 1.1509600000, 2.3557700000, 5.4557400000", \
                        "0.6225910000, 0.6508420000, 0.7229080000, 0.9065490000, 1.3761800000, 2.5814600000, 5.6831200000", \
                        "1.2177700000, 1.2525700000, 1.3364000000, 1.5296100000, 1.9991700000, 3.2039100000, 6.3056100000", \
                        "2.6534600000, 2.7117000000, 2.8460200000, 3.1336900000, 3.7177800000, 4.9516600000, 8.0551500000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012908100, 0.0033323700, 0.0086029100, 0.0222094000, 0.0573362000, 0.1480200000");
                    values("0.0569342000, 0.0636246000, 0.0801373000, 0.1206710000, 0.2217780000, 0.4792450000, 1.1420800000", \
                        "0.0651441000, 0.0718375000, 0.0883657000, 0.1289230000, 0.2300710000, 0.4874150000, 1.1481300000", \
                        "0.0861336000, 0.0928031000, 0.1093220000, 0.1499310000, 0.2512440000, 0.5090770000, 1.1711200000", \
                        "0.1406120000, 0.1482690000, 0.1663650000, 0.2077500000, 0.3092450000, 0.5673100000, 1.2301200000", \
                        "0.2534950000, 0.2655830000, 0.2932040000, 0.3514340000, 0.4696420000, 0.7306380000, 1.3942600000", \
                        "0.4627290000, 0.4849250000, 0.5351870000, 0.6383660000, 0.8290460000, 1.1688400000, 1.8540300000", \
                        "0.8124150000, 0.8569740000, 0.9572900000, 1.1586600000, 1.5164800000, 2.1011500000, 3.0545100000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012908100, 0.0033323700, 0.0086029100, 0.0222094000, 0.0573362000, 0.1480200000");
                    values("0.2077890000, 0.2435220000, 0.3351000000, 0.5698190000, 1.1729100000, 2.7263300000, 6.7327000000", \
                        "0.2077900000, 0.2435230000, 0.3351000000, 0.5698210000, 1.1729100000, 2.7263200000, 6.7327000000", \
                        "0.2077950000, 0.2435260000, 0.3350940000, 0.5698220000, 1.1729100000, 2.7263300000, 6.7327000000", \
                        "0.2078050000, 0.2435370000, 0.3351010000, 0.5698240000, 1.1729300000, 2.7263300000, 6.7327000000", \
                        "0.2106390000, 0.2452570000, 0.3353800000, 0.5698260000, 1.1729400000, 2.7263300000, 6.7327000000", \
                        "0.2772840000, 0.3107370000, 0.3921130000, 0.6003780000, 1.1756600000, 2.7263500000, 6.7327200000", \
                        "0.4884340000, 0.5318040000, 0.6313710000, 0.8536180000, 1.3604700000, 2.7651000000, 6.7327700000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012908100, 0.0033323700, 0.0086029100, 0.0222094000, 0.0573362000, 0.1480200000");
                    values("0.0538613000, 0.0614577000, 0.0810443000, 0.1311810000, 0.2600770000, 0.5940050000, 1.4576400000", \
                        "0.0536060000, 0.0612304000, 0.0808683000, 0.1310860000, 0.2600590000, 0.5940050000, 1.4576500000", \
                        "0.0534780000, 0.0609040000, 0.0803627000, 0.1308950000, 0.2600390000, 0.5940040000, 1.4576200000", \
                        "0.0655192000, 0.0719334000, 0.0884828000, 0.1342720000, 0.2599230000, 0.5939990000, 1.4576600000", \
                        "0.1068590000, 0.1146690000, 0.1336030000, 0.1780150000, 0.2859210000, 0.5974060000, 1.4576400000", \
                        "0.2043150000, 0.2166380000, 0.2451690000, 0.3055980000, 0.4285220000, 0.7018930000, 1.4776700000", \
                        "0.4319800000, 0.4535130000, 0.5023200000, 0.6006190000, 0.7824360000, 1.1166600000, 1.8223800000");
                }
            }
            internal_power () {
                related_pin : "B1";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012908100, 0.0033323700, 0.0086029100, 0.0222094000, 0.0573362000, 0.1480200000");
                    values("0.0106484000, 0.0116892832, 0.0143484864, 0.0211391552, 0.0385570880, 0.0831501440, 0.1973248000", \
                        "0.0105105600, 0.0115625152, 0.0142484864, 0.0210850752, 0.0385505280, 0.0831941440, 0.1974688000", \
                        "0.0102953920, 0.0113480032, 0.0140449664, 0.0209281152, 0.0384727680, 0.0832288640, 0.1975808000", \
                        "0.0101140160, 0.0111512832, 0.0138225664, 0.0206905152, 0.0382919680, 0.0832527040, 0.1979600000", \
                        "0.0100210720, 0.0110472992, 0.0136926464, 0.0205066752, 0.0380594880, 0.0831890240, 0.1985728000", \
                        "0.0099820960, 0.0110035072, 0.0136363264, 0.0204213952, 0.0379108480, 0.0830085440, 0.1991104000", \
                        "0.0099766080, 0.0109941952, 0.0136193664, 0.0203901952, 0.0378468480, 0.0828827840, 0.1990864000");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012908100, 0.0033323700, 0.0086029100, 0.0222094000, 0.0573362000, 0.1480200000");
                    values("-0.0000566448, -0.0010574752, -0.0036561568, -0.0103906656, -0.0277977888, -0.0727270368, -0.1887109904", \
                        "-0.0000921936, -0.0010790720, -0.0036600768, -0.0103783584, -0.0277775488, -0.0727313824, -0.1887813280", \
                        "-0.0001896960, -0.0011559440, -0.0037001040, -0.0103793776, -0.0277508112, -0.0726897584, -0.1887567648", \
                        "-0.0003751328, -0.0013298160, -0.0038391696, -0.0104571152, -0.0277720608, -0.0726770160, -0.1887248288", \
                        "-0.0005791339, -0.0015485211, -0.0040691696, -0.0106565872, -0.0278933824, -0.0727283312, -0.1887376208", \
                        "-0.0007105741, -0.0016994141, -0.0042593232, -0.0108967717, -0.0281260720, -0.0728778208, -0.1888080752", \
                        "-0.0007746659, -0.0017738915, -0.0043594245, -0.0110478310, -0.0283534779, -0.0731234464, -0.1889737968");
                }
            }
            timing () {
                related_pin : "B1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012908100, 0.0033323700, 0.0086029100, 0.0222094000, 0.0573362000, 0.1480200000");
                    values("0.1835990000, 0.2115960000, 0.2825610000, 0.4626800000, 0.9233450000, 2.1086600000, 5.1673400000", \
                        "0.1900660000, 0.2183460000, 0.2899980000, 0.4712530000, 0.9329850000, 2.1188700000, 5.1757500000", \
                        "0.2134080000, 0.2416810000, 0.3136300000, 0.4960210000, 0.9595690000, 2.1471200000, 5.2052200000", \
                        "0.2905030000, 0.3183910000, 0.3896830000, 0.5716860000, 1.0364200000, 2.2263100000, 5.2869100000", \
                        "0.5200980000, 0.5465910000, 0.6167950000, 0.7972190000, 1.2604500000, 2.4510800000, 5.5143800000", \
                        "1.0851700000, 1.1317200000, 1.2357600000, 1.4458000000, 1.9057000000, 3.0934700000, 6.1567800000", \
                        "2.3574100000, 2.4455900000, 2.6399300000, 3.0220000000, 3.6978900000, 4.9205300000, 7.9780000000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012908100, 0.0033323700, 0.0086029100, 0.0222094000, 0.0573362000, 0.1480200000");
                    values("0.0348132000, 0.0408548000, 0.0562145000, 0.0953382000, 0.1956390000, 0.4543190000, 1.1229900000", \
                        "0.0427694000, 0.0488808000, 0.0643469000, 0.1036120000, 0.2040860000, 0.4626550000, 1.1297700000", \
                        "0.0653329000, 0.0713569000, 0.0868166000, 0.1262400000, 0.2269370000, 0.4859390000, 1.1535300000", \
                        "0.1114570000, 0.1221010000, 0.1450440000, 0.1897330000, 0.2903390000, 0.5495240000, 1.2179000000", \
                        "0.1896320000, 0.2090200000, 0.2503540000, 0.3290380000, 0.4662750000, 0.7282620000, 1.3965000000", \
                        "0.3100450000, 0.3474340000, 0.4256590000, 0.5705190000, 0.8146450000, 1.2093700000, 1.9009100000", \
                        "0.4347780000, 0.5128800000, 0.6723200000, 0.9563940000, 1.4135200000, 2.1205200000, 3.2172300000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012908100, 0.0033323700, 0.0086029100, 0.0222094000, 0.0573362000, 0.1480200000");
                    values("0.1716800000, 0.2066770000, 0.2966190000, 0.5277840000, 1.1227400000, 2.6565400000, 6.6141900000", \
                        "0.1716620000, 0.2066700000, 0.2966160000, 0.5277840000, 1.1227400000, 2.6565400000, 6.6141900000", \
                        "0.1715910000, 0.2066380000, 0.2966090000, 0.5277870000, 1.1227400000, 2.6565500000, 6.6141900000", \
                        "0.1707630000, 0.2062360000, 0.2965500000, 0.5277820000, 1.1227400000, 2.6565500000, 6.6141900000", \
                        "0.1889500000, 0.2187900000, 0.3001800000, 0.5273600000, 1.1227500000, 2.6565600000, 6.6142000000", \
                        "0.3313100000, 0.3632240000, 0.4345620000, 0.6018200000, 1.1296200000, 2.6565700000, 6.6142000000", \
                        "0.6679190000, 0.7161090000, 0.8276880000, 1.0508400000, 1.4715300000, 2.7217300000, 6.6142800000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012908100, 0.0033323700, 0.0086029100, 0.0222094000, 0.0573362000, 0.1480200000");
                    values("0.0408965000, 0.0488073000, 0.0689814000, 0.1202750000, 0.2516610000, 0.5903010000, 1.4643600000", \
                        "0.0407733000, 0.0487295000, 0.0689461000, 0.1202690000, 0.2516620000, 0.5903020000, 1.4643600000", \
                        "0.0438964000, 0.0506682000, 0.0692101000, 0.1201560000, 0.2516650000, 0.5903170000, 1.4643500000", \
                        "0.0711751000, 0.0771215000, 0.0913827000, 0.1304200000, 0.2517890000, 0.5903240000, 1.4643700000", \
                        "0.1366190000, 0.1446980000, 0.1642170000, 0.2078120000, 0.3019730000, 0.5958570000, 1.4643700000", \
                        "0.2852060000, 0.2965990000, 0.3250440000, 0.3894500000, 0.5193870000, 0.7701800000, 1.4944800000", \
                        "0.6435640000, 0.6579490000, 0.6972970000, 0.7929810000, 0.9919010000, 1.3624800000, 2.0397500000");
                }
            }
            internal_power () {
                related_pin : "B2";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012908100, 0.0033323700, 0.0086029100, 0.0222094000, 0.0573362000, 0.1480200000");
                    values("0.0128747520, 0.0138978592, 0.0165329664, 0.0233009152, 0.0407026880, 0.0852351040, 0.1992320000", \
                        "0.0127836640, 0.0138116032, 0.0164580864, 0.0232449152, 0.0406735680, 0.0852525440, 0.1993328000", \
                        "0.0126645760, 0.0136961472, 0.0163508864, 0.0231637952, 0.0406364480, 0.0853075840, 0.1994576000", \
                        "0.0125586720, 0.0135853792, 0.0162318464, 0.0230479552, 0.0405626880, 0.0854119040, 0.1999056000", \
                        "0.0125138240, 0.0135355392, 0.0161704064, 0.0229617152, 0.0404636480, 0.0854963840, 0.2006752000", \
                        "0.0125163520, 0.0135352992, 0.0161620864, 0.0229375552, 0.0404074880, 0.0854607040, 0.2014464000", \
                        "0.0125495360, 0.0135657792, 0.0161883264, 0.0229548352, 0.0404033280, 0.0854226240, 0.2015856000");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012908100, 0.0033323700, 0.0086029100, 0.0222094000, 0.0573362000, 0.1480200000");
                    values("-0.0000708224, -0.0010748416, -0.0036774112, -0.0104149232, -0.0278252768, -0.0727521824, -0.1887430352", \
                        "-0.0000880768, -0.0010817712, -0.0036703200, -0.0103939648, -0.0277939168, -0.0727452384, -0.1887905376", \
                        "-0.0001559488, -0.0011333680, -0.0036935264, -0.0103866032, -0.0277658928, -0.0727076272, -0.1887755216", \
                        "-0.0003063344, -0.0012725520, -0.0038020160, -0.0104448208, -0.0277777136, -0.0726917472, -0.1887430992", \
                        "-0.0004820106, -0.0014590448, -0.0039959536, -0.0106104192, -0.0278769504, -0.0727328832, -0.1887522784", \
                        "-0.0005968560, -0.0015890917, -0.0041589019, -0.0108151872, -0.0280741408, -0.0728586288, -0.1888113776", \
                        "-0.0006629224, -0.0016640014, -0.0042510710, -0.0109462829, -0.0282692925, -0.0730682160, -0.1889523264");
                }
            }
            timing () {
                related_pin : "B2";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012908100, 0.0033323700, 0.0086029100, 0.0222094000, 0.0573362000, 0.1480200000");
                    values("0.2336830000, 0.2619160000, 0.3337900000, 0.5165340000, 0.9836870000, 2.1845700000, 5.2822200000", \
                        "0.2411990000, 0.2695670000, 0.3417580000, 0.5249760000, 0.9926850000, 2.1938800000, 5.2891400000", \
                        "0.2667240000, 0.2951650000, 0.3676140000, 0.5514830000, 1.0201200000, 2.2223500000, 5.3186100000", \
                        "0.3452360000, 0.3735760000, 0.4458370000, 0.6298350000, 1.0992800000, 2.3028500000, 5.4009000000", \
                        "0.5737560000, 0.6019190000, 0.6738000000, 0.8570810000, 1.3260400000, 2.5302300000, 5.6299300000", \
                        "1.1764900000, 1.2168700000, 1.3098600000, 1.5057000000, 1.9725400000, 3.1751900000, 6.2750400000", \
                        "2.5331000000, 2.6077500000, 2.7783500000, 3.1296500000, 3.7781600000, 5.0029800000, 8.0985500000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012908100, 0.0033323700, 0.0086029100, 0.0222094000, 0.0573362000, 0.1480200000");
                    values("0.0428356000, 0.0489407000, 0.0643606000, 0.1034990000, 0.2038580000, 0.4626300000, 1.1313500000", \
                        "0.0513857000, 0.0575517000, 0.0730578000, 0.1122940000, 0.2127170000, 0.4712860000, 1.1380600000", \
                        "0.0725907000, 0.0788717000, 0.0945742000, 0.1340270000, 0.2347250000, 0.4938360000, 1.1616600000", \
                        "0.1202560000, 0.1289040000, 0.1485510000, 0.1915050000, 0.2927430000, 0.5521920000, 1.2209100000", \
                        "0.2114980000, 0.2268330000, 0.2602450000, 0.3259380000, 0.4502770000, 0.7145770000, 1.3842000000", \
                        "0.3707260000, 0.4009720000, 0.4655050000, 0.5872720000, 0.7953800000, 1.1471700000, 1.8414900000", \
                        "0.6003100000, 0.6661000000, 0.8027010000, 1.0496100000, 1.4479700000, 2.0610900000, 3.0325900000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012908100, 0.0033323700, 0.0086029100, 0.0222094000, 0.0573362000, 0.1480200000");
                    values("0.2077790000, 0.2435170000, 0.3351000000, 0.5698160000, 1.1729300000, 2.7263200000, 6.7326900000", \
                        "0.2077770000, 0.2435140000, 0.3351000000, 0.5698170000, 1.1729200000, 2.7263200000, 6.7327000000", \
                        "0.2077700000, 0.2435130000, 0.3351020000, 0.5698180000, 1.1729300000, 2.7263200000, 6.7327000000", \
                        "0.2076490000, 0.2434550000, 0.3350890000, 0.5698180000, 1.1729300000, 2.7263200000, 6.7327000000", \
                        "0.2140260000, 0.2470760000, 0.3347090000, 0.5697590000, 1.1729300000, 2.7263300000, 6.7327000000", \
                        "0.3431670000, 0.3744270000, 0.4454120000, 0.6262450000, 1.1761700000, 2.7263500000, 6.7327100000", \
                        "0.6691090000, 0.7208960000, 0.8345060000, 1.0601500000, 1.4904100000, 2.7817300000, 6.7327600000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012908100, 0.0033323700, 0.0086029100, 0.0222094000, 0.0573362000, 0.1480200000");
                    values("0.0418529000, 0.0495633000, 0.0693990000, 0.1203650000, 0.2516650000, 0.5903080000, 1.4643300000", \
                        "0.0418070000, 0.0495288000, 0.0693798000, 0.1203530000, 0.2516560000, 0.5903100000, 1.4643400000", \
                        "0.0427467000, 0.0501218000, 0.0694592000, 0.1203830000, 0.2516700000, 0.5903150000, 1.4643600000", \
                        "0.0580079000, 0.0645204000, 0.0809894000, 0.1258720000, 0.2519770000, 0.5903060000, 1.4643500000", \
                        "0.1042620000, 0.1119730000, 0.1306400000, 0.1743750000, 0.2815330000, 0.5944620000, 1.4643800000", \
                        "0.2151720000, 0.2263810000, 0.2528190000, 0.3101840000, 0.4298750000, 0.7027180000, 1.4850900000", \
                        "0.4861860000, 0.5021940000, 0.5405890000, 0.6257830000, 0.7956130000, 1.1227900000, 1.8307400000");
                }
            }
        }
    }
}
