/* oai22_1 at ss_n40C_1v60: written by tcl/char.tcl from ngspice runs on oai22_1.rc.spice (oai22_1); do not edit. */
library ("dulab_oai22_1__ss_n40C_1v60") {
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
    cell ("oai22_1") {
        leakage_power () {
            value : 1.515670e-08;
            when : "!A1&!A2&!B1&!B2";
        }
        leakage_power () {
            value : 1.806909e-07;
            when : "!A1&!A2&!B1&B2";
        }
        leakage_power () {
            value : 1.806909e-07;
            when : "!A1&!A2&B1&!B2";
        }
        leakage_power () {
            value : 1.806909e-07;
            when : "!A1&!A2&B1&B2";
        }
        leakage_power () {
            value : 1.294835e-07;
            when : "!A1&A2&!B1&!B2";
        }
        leakage_power () {
            value : 7.899184e-04;
            when : "!A1&A2&!B1&B2";
        }
        leakage_power () {
            value : 3.958928e-04;
            when : "!A1&A2&B1&!B2";
        }
        leakage_power () {
            value : 7.899184e-04;
            when : "!A1&A2&B1&B2";
        }
        leakage_power () {
            value : 1.294160e-07;
            when : "A1&!A2&!B1&!B2";
        }
        leakage_power () {
            value : 3.958928e-04;
            when : "A1&!A2&!B1&B2";
        }
        leakage_power () {
            value : 1.869055e-06;
            when : "A1&!A2&B1&!B2";
        }
        leakage_power () {
            value : 3.958944e-04;
            when : "A1&!A2&B1&B2";
        }
        leakage_power () {
            value : 1.319625e-07;
            when : "A1&A2&!B1&!B2";
        }
        leakage_power () {
            value : 7.899184e-04;
            when : "A1&A2&!B1&B2";
        }
        leakage_power () {
            value : 3.958928e-04;
            when : "A1&A2&B1&!B2";
        }
        leakage_power () {
            value : 7.899184e-04;
            when : "A1&A2&B1&B2";
        }
        area : 7.5072000000;
        cell_footprint : "dulab__oai22";
        cell_leakage_power : 2.966290e-04;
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
            capacitance : 0.0023379469;
            rise_capacitance : 0.0023391937;
            fall_capacitance : 0.0023367000;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0000189107, 0.0000316858, 0.0000486042, 0.0000770632, 0.0001308894, 0.0002109776, 0.0003064448");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0029444480, 0.0029632320, 0.0029660000, 0.0029670880, 0.0029653440, 0.0029630560, 0.0029607840");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("A2") {
            direction : "input";
            capacitance : 0.0024703625;
            rise_capacitance : 0.0024710562;
            fall_capacitance : 0.0024696687;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0000627126, 0.0000666702, 0.0000804939, 0.0001074309, 0.0001605328, 0.0002400400, 0.0003349024");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0029341600, 0.0029394400, 0.0029389280, 0.0029385280, 0.0029366720, 0.0029343200, 0.0029320000");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("B1") {
            direction : "input";
            capacitance : 0.0022039688;
            rise_capacitance : 0.0022148813;
            fall_capacitance : 0.0021930562;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("-0.0024673120, -0.0024546240, -0.0024502080, -0.0024493920, -0.0024489600, -0.0024486560, -0.0024483840");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0024189280, 0.0024392160, 0.0024434400, 0.0024462720, 0.0024470720, 0.0024475200, 0.0024477760");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("B2") {
            direction : "input";
            capacitance : 0.0023097406;
            rise_capacitance : 0.0023201437;
            fall_capacitance : 0.0022993375;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("-0.0023980320, -0.0023966720, -0.0023960960, -0.0023967040, -0.0023967040, -0.0023968320, -0.0023970400");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0023889760, 0.0023953440, 0.0023955200, 0.0023956800, 0.0023956160, 0.0023958720, 0.0023960800");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "!((A1 | A2) & (B1 | B2))";
            max_capacitance : 0.0317228670;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                related_pin : "A1";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.0102716320, 0.0112372416, 0.0135704000, 0.0192138880, 0.0329375040, 0.0665171840, 0.1484624000", \
                        "0.0101559200, 0.0111371616, 0.0135059200, 0.0192046080, 0.0330205440, 0.0666607040, 0.1486192000", \
                        "0.0099852960, 0.0109604256, 0.0133308800, 0.0190700480, 0.0329583040, 0.0666858240, 0.1487872000", \
                        "0.0098768960, 0.0108314976, 0.0131675200, 0.0188751680, 0.0327890240, 0.0666357440, 0.1489488000", \
                        "0.0098391680, 0.0107839616, 0.0130947200, 0.0187513280, 0.0326026240, 0.0664955840, 0.1491760000", \
                        "0.0098374080, 0.0107762656, 0.0130764800, 0.0187079680, 0.0325077440, 0.0663304640, 0.1492192000", \
                        "0.0098451840, 0.0107811136, 0.0130758400, 0.0186985280, 0.0324762240, 0.0662493440, 0.1490832000");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.0016487520, 0.0007236576, -0.0015467680, -0.0071208960, -0.0208244160, -0.0545212480, -0.1371822880", \
                        "0.0016014720, 0.0006773216, -0.0015926080, -0.0071672640, -0.0208685600, -0.0545249120, -0.1371336320", \
                        "0.0015365440, 0.0006146336, -0.0016492000, -0.0072183520, -0.0209150400, -0.0545741280, -0.1372355680", \
                        "0.0014502880, 0.0005341376, -0.0017207040, -0.0072741440, -0.0209551040, -0.0546027680, -0.1372650240", \
                        "0.0013477280, 0.0004329856, -0.0018163840, -0.0073556480, -0.0210109920, -0.0546351520, -0.1372834400", \
                        "0.0012887840, 0.0003691616, -0.0018892960, -0.0074397760, -0.0210933760, -0.0546940160, -0.1373152320", \
                        "0.0012955680, 0.0003713056, -0.0018968320, -0.0074672160, -0.0211515040, -0.0547721440, -0.1373783680");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.1477810000, 0.1722520000, 0.2312030000, 0.3737610000, 0.7212140000, 1.5717700000, 3.6583000000", \
                        "0.1557730000, 0.1806050000, 0.2403780000, 0.3841460000, 0.7327270000, 1.5841800000, 3.6707000000", \
                        "0.1828370000, 0.2074840000, 0.2673350000, 0.4120550000, 0.7622980000, 1.6153900000, 3.7031700000", \
                        "0.2633540000, 0.2875410000, 0.3465740000, 0.4905890000, 0.8415050000, 1.6965700000, 3.7866000000", \
                        "0.4822910000, 0.5092380000, 0.5694000000, 0.7123640000, 1.0618600000, 1.9169500000, 4.0088300000", \
                        "1.0166100000, 1.0586400000, 1.1478000000, 1.3266800000, 1.6872500000, 2.5414800000, 4.6331700000", \
                        "2.2817200000, 2.3644000000, 2.5318200000, 2.8362400000, 3.3596100000, 4.3031800000, 6.3980200000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.0478968000, 0.0541952000, 0.0690428000, 0.1039280000, 0.1869790000, 0.3881780000, 0.8804370000", \
                        "0.0555774000, 0.0618849000, 0.0767539000, 0.1116860000, 0.1948600000, 0.3961590000, 0.8873730000", \
                        "0.0779981000, 0.0841888000, 0.0989827000, 0.1339380000, 0.2171990000, 0.4187500000, 0.9107680000", \
                        "0.1359190000, 0.1440740000, 0.1617680000, 0.1975300000, 0.2804760000, 0.4820800000, 0.9745130000", \
                        "0.2388770000, 0.2531080000, 0.2839030000, 0.3449860000, 0.4559290000, 0.6611360000, 1.1532100000", \
                        "0.4090760000, 0.4353500000, 0.4918590000, 0.6025040000, 0.7989060000, 1.1240500000, 1.6590400000", \
                        "0.6433940000, 0.6954570000, 0.8063840000, 1.0191900000, 1.3855100000, 1.9706200000, 2.8777800000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.1332460000, 0.1645370000, 0.2412910000, 0.4291740000, 0.8854070000, 1.9899800000, 4.6913300000", \
                        "0.1332750000, 0.1645660000, 0.2413220000, 0.4292130000, 0.8854530000, 1.9900100000, 4.6913500000", \
                        "0.1333480000, 0.1646360000, 0.2413960000, 0.4292970000, 0.8855700000, 1.9900900000, 4.6913800000", \
                        "0.1336120000, 0.1648370000, 0.2415750000, 0.4295070000, 0.8858630000, 1.9903000000, 4.6914900000", \
                        "0.1549960000, 0.1818950000, 0.2511400000, 0.4306840000, 0.8864880000, 1.9908000000, 4.6917300000", \
                        "0.2519050000, 0.2807810000, 0.3473060000, 0.4999600000, 0.9071500000, 1.9917700000, 4.6922800000", \
                        "0.5217150000, 0.5567330000, 0.6358690000, 0.8059010000, 1.1767300000, 2.0972100000, 4.6933200000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.0419317000, 0.0492404000, 0.0670123000, 0.1104790000, 0.2173430000, 0.4802070000, 1.1256000000", \
                        "0.0417968000, 0.0491458000, 0.0669723000, 0.1104660000, 0.2173440000, 0.4801930000, 1.1255900000", \
                        "0.0407001000, 0.0479832000, 0.0660426000, 0.1103250000, 0.2173390000, 0.4802110000, 1.1256000000", \
                        "0.0570503000, 0.0640344000, 0.0790349000, 0.1159940000, 0.2171570000, 0.4802120000, 1.1255900000", \
                        "0.1012340000, 0.1123700000, 0.1357800000, 0.1810240000, 0.2658190000, 0.4901740000, 1.1256100000", \
                        "0.1990230000, 0.2188300000, 0.2593920000, 0.3340270000, 0.4617540000, 0.6804490000, 1.1867600000", \
                        "0.4296760000, 0.4672180000, 0.5415210000, 0.6722980000, 0.8838120000, 1.2223200000, 1.7854700000");
                }
            }
            internal_power () {
                related_pin : "A2";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.0091519680, 0.0101282816, 0.0124745600, 0.0181297280, 0.0318863040, 0.0654831040, 0.1474256000", \
                        "0.0089869280, 0.0099796736, 0.0123643200, 0.0180793280, 0.0319008640, 0.0655282240, 0.1474784000", \
                        "0.0087804800, 0.0097632896, 0.0121488000, 0.0179087680, 0.0318123840, 0.0655415040, 0.1476256000", \
                        "0.0086400000, 0.0096001536, 0.0119455840, 0.0176697280, 0.0316053440, 0.0654703040, 0.1477968000", \
                        "0.0085701280, 0.0095186016, 0.0118365920, 0.0175049280, 0.0313720640, 0.0652861440, 0.1479856000", \
                        "0.0085374720, 0.0094795456, 0.0117858560, 0.0174254080, 0.0312365440, 0.0650746240, 0.1479824000", \
                        "0.0085310720, 0.0094679776, 0.0117647520, 0.0173906880, 0.0311736640, 0.0649567040, 0.1478048000");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.0006713280, -0.0002466832, -0.0025102416, -0.0080863712, -0.0218096624, -0.0554761072, -0.1381251696", \
                        "0.0006647600, -0.0002480368, -0.0025018768, -0.0080664016, -0.0217742160, -0.0554594592, -0.1381733088", \
                        "0.0006103696, -0.0002940064, -0.0025309456, -0.0080722448, -0.0217565824, -0.0554262832, -0.1381207040", \
                        "0.0004554544, -0.0004392784, -0.0026547248, -0.0081572576, -0.0217981824, -0.0554359456, -0.1381137280", \
                        "0.0002470560, -0.0006519904, -0.0028676016, -0.0083473696, -0.0219301760, -0.0555052096, -0.1381428160", \
                        "0.0001106432, -0.0008017360, -0.0030440480, -0.0085601936, -0.0221492000, -0.0556671184, -0.1382309120", \
                        "0.0000634304, -0.0008575392, -0.0031189312, -0.0086749392, -0.0223301680, -0.0558917184, -0.1384119968");
                }
            }
            timing () {
                related_pin : "A2";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.1285830000, 0.1532850000, 0.2124870000, 0.3551230000, 0.7023740000, 1.5526100000, 3.6388600000", \
                        "0.1342080000, 0.1592990000, 0.2194430000, 0.3635070000, 0.7120690000, 1.5632000000, 3.6491500000", \
                        "0.1577370000, 0.1825690000, 0.2427410000, 0.3878650000, 0.7383220000, 1.5912000000, 3.6783600000", \
                        "0.2358470000, 0.2601150000, 0.3193010000, 0.4635540000, 0.8147220000, 1.6697500000, 3.7592100000", \
                        "0.4577730000, 0.4868390000, 0.5475050000, 0.6899690000, 1.0392300000, 1.8942600000, 3.9859100000", \
                        "0.9659710000, 1.0193700000, 1.1277700000, 1.3269500000, 1.6864600000, 2.5381400000, 4.6287400000", \
                        "2.1225700000, 2.2273300000, 2.4354300000, 2.8053700000, 3.4093100000, 4.3705000000, 6.4539400000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.0398249000, 0.0459307000, 0.0603828000, 0.0946116000, 0.1767860000, 0.3768530000, 0.8672520000", \
                        "0.0478968000, 0.0540293000, 0.0685498000, 0.1028940000, 0.1852340000, 0.3853840000, 0.8747390000", \
                        "0.0708762000, 0.0767524000, 0.0911015000, 0.1255020000, 0.2080310000, 0.4085170000, 0.8986870000", \
                        "0.1235690000, 0.1325910000, 0.1517790000, 0.1891960000, 0.2713810000, 0.4720120000, 0.9626660000", \
                        "0.2136460000, 0.2297760000, 0.2638780000, 0.3294200000, 0.4447010000, 0.6509520000, 1.1413400000", \
                        "0.3575830000, 0.3879840000, 0.4516090000, 0.5716610000, 0.7773010000, 1.1093300000, 1.6469500000", \
                        "0.5344760000, 0.5962830000, 0.7236140000, 0.9572700000, 1.3431500000, 1.9426100000, 2.8583600000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.1332410000, 0.1645290000, 0.2412820000, 0.4291690000, 0.8854060000, 1.9900000000, 4.6913500000", \
                        "0.1332640000, 0.1645560000, 0.2413130000, 0.4292040000, 0.8854500000, 1.9900300000, 4.6913600000", \
                        "0.1333070000, 0.1646230000, 0.2413890000, 0.4292920000, 0.8855680000, 1.9901000000, 4.6914000000", \
                        "0.1331020000, 0.1642700000, 0.2415290000, 0.4294980000, 0.8858610000, 1.9903100000, 4.6914900000", \
                        "0.1759290000, 0.1978490000, 0.2590350000, 0.4312220000, 0.8864840000, 1.9907900000, 4.6917300000", \
                        "0.3363750000, 0.3633360000, 0.4226540000, 0.5474550000, 0.9173310000, 1.9917700000, 4.6922900000", \
                        "0.7359100000, 0.7683550000, 0.8474570000, 1.0184800000, 1.3479800000, 2.1497000000, 4.6933000000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.0361446000, 0.0434218000, 0.0611952000, 0.1047290000, 0.2115290000, 0.4738470000, 1.1176000000", \
                        "0.0359125000, 0.0432681000, 0.0611443000, 0.1047100000, 0.2115370000, 0.4738340000, 1.1175900000", \
                        "0.0361696000, 0.0429978000, 0.0603503000, 0.1044910000, 0.2115340000, 0.4738510000, 1.1175900000", \
                        "0.0557786000, 0.0627351000, 0.0778686000, 0.1127690000, 0.2117240000, 0.4738540000, 1.1175800000", \
                        "0.1030760000, 0.1141980000, 0.1373470000, 0.1819040000, 0.2651790000, 0.4853880000, 1.1176000000", \
                        "0.2095850000, 0.2291620000, 0.2686260000, 0.3408270000, 0.4651930000, 0.6810310000, 1.1815700000", \
                        "0.4650260000, 0.5012630000, 0.5717710000, 0.6948200000, 0.8967900000, 1.2274200000, 1.7853900000");
                }
            }
            internal_power () {
                related_pin : "B1";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.0143540480, 0.0152906176, 0.0175870400, 0.0232052480, 0.0369397440, 0.0705648640, 0.1525792000", \
                        "0.0142918560, 0.0152342976, 0.0175420800, 0.0231812480, 0.0369709440, 0.0706365440, 0.1526464000", \
                        "0.0141919040, 0.0151384576, 0.0174534400, 0.0231121280, 0.0369338240, 0.0706533440, 0.1528080000", \
                        "0.0141238240, 0.0150653376, 0.0173737600, 0.0230281280, 0.0368627840, 0.0706549440, 0.1529840000", \
                        "0.0141218720, 0.0150594176, 0.0173588800, 0.0229959680, 0.0368059840, 0.0706304640, 0.1532688000", \
                        "0.0141793600, 0.0151150976, 0.0174078400, 0.0230294080, 0.0368111040, 0.0706039040, 0.1534336000", \
                        "0.0142598720, 0.0151934976, 0.0174828800, 0.0230985280, 0.0368672640, 0.0706291840, 0.1534384000");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.0016718400, 0.0007453856, -0.0015274560, -0.0071019200, -0.0208058240, -0.0544994720, -0.1371306560", \
                        "0.0016408960, 0.0007156256, -0.0015553920, -0.0071321760, -0.0208323680, -0.0544831680, -0.1370779200", \
                        "0.0015883680, 0.0006648736, -0.0016029120, -0.0071764800, -0.0208767040, -0.0545370080, -0.1371955360", \
                        "0.0015338560, 0.0006138976, -0.0016480480, -0.0072115680, -0.0209031520, -0.0545574720, -0.1372220640", \
                        "0.0014765280, 0.0005573856, -0.0017010080, -0.0072565600, -0.0209328640, -0.0545751360, -0.1372342720", \
                        "0.0014556480, 0.0005326976, -0.0017321600, -0.0072959520, -0.0209733920, -0.0546038560, -0.1372497760", \
                        "0.0014782240, 0.0005531776, -0.0017181440, -0.0072952160, -0.0209936640, -0.0546399520, -0.1372799360");
                }
            }
            timing () {
                related_pin : "B1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.2520110000, 0.2766040000, 0.3361360000, 0.4800260000, 0.8291700000, 1.6804600000, 3.7641900000", \
                        "0.2611770000, 0.2859020000, 0.3456850000, 0.4899440000, 0.8394500000, 1.6911400000, 3.7744200000", \
                        "0.2896280000, 0.3144240000, 0.3744210000, 0.5191730000, 0.8694530000, 1.7220700000, 3.8066500000", \
                        "0.3702840000, 0.3950030000, 0.4548850000, 0.5996240000, 0.9503810000, 1.8040700000, 3.8901900000", \
                        "0.5935820000, 0.6182640000, 0.6780220000, 0.8225010000, 1.1728600000, 2.0266300000, 4.1137000000", \
                        "1.1846200000, 1.2164000000, 1.2889800000, 1.4476200000, 1.7996400000, 2.6535200000, 4.7406800000", \
                        "2.6063800000, 2.6609200000, 2.7814500000, 3.0281000000, 3.5030400000, 4.4173400000, 6.5082400000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.0626803000, 0.0689761000, 0.0838090000, 0.1186700000, 0.2017280000, 0.4030630000, 0.8956940000", \
                        "0.0712698000, 0.0775754000, 0.0924338000, 0.1273500000, 0.2105300000, 0.4118800000, 0.9031020000", \
                        "0.0938453000, 0.1001580000, 0.1150360000, 0.1499960000, 0.2332630000, 0.4348750000, 0.9269790000", \
                        "0.1491590000, 0.1562180000, 0.1722750000, 0.2078650000, 0.2912400000, 0.4930330000, 0.9857300000", \
                        "0.2632130000, 0.2741970000, 0.2983710000, 0.3480630000, 0.4467040000, 0.6527980000, 1.1461500000", \
                        "0.4737230000, 0.4940310000, 0.5382470000, 0.6267410000, 0.7877800000, 1.0677000000, 1.5948300000", \
                        "0.8239310000, 0.8650050000, 0.9537880000, 1.1279300000, 1.4335400000, 1.9263000000, 2.7046900000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.1910900000, 0.2222080000, 0.2979390000, 0.4822450000, 0.9320100000, 2.0322800000, 4.7281100000", \
                        "0.1910940000, 0.2222110000, 0.2979400000, 0.4822460000, 0.9320110000, 2.0322800000, 4.7281100000", \
                        "0.1911010000, 0.2222190000, 0.2979460000, 0.4822500000, 0.9320110000, 2.0322800000, 4.7281100000", \
                        "0.1911110000, 0.2222260000, 0.2979570000, 0.4822560000, 0.9320140000, 2.0322900000, 4.7281100000", \
                        "0.1958300000, 0.2255580000, 0.2989370000, 0.4822710000, 0.9320300000, 2.0322900000, 4.7281100000", \
                        "0.2702000000, 0.2996830000, 0.3676520000, 0.5262170000, 0.9427380000, 2.0323200000, 4.7281300000", \
                        "0.4912850000, 0.5304270000, 0.6166030000, 0.7967610000, 1.1790100000, 2.1202500000, 4.7281900000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.0420631000, 0.0493452000, 0.0670805000, 0.1104940000, 0.2173420000, 0.4801960000, 1.1255900000", \
                        "0.0420699000, 0.0493518000, 0.0670928000, 0.1105010000, 0.2173390000, 0.4802080000, 1.1255800000", \
                        "0.0418291000, 0.0491880000, 0.0670200000, 0.1104840000, 0.2173490000, 0.4802000000, 1.1256000000", \
                        "0.0487295000, 0.0555886000, 0.0718424000, 0.1127890000, 0.2173980000, 0.4802210000, 1.1255900000", \
                        "0.0797662000, 0.0883705000, 0.1076180000, 0.1495340000, 0.2428300000, 0.4861580000, 1.1256300000", \
                        "0.1570300000, 0.1711180000, 0.2013290000, 0.2608810000, 0.3720710000, 0.5982130000, 1.1625600000", \
                        "0.3419400000, 0.3670290000, 0.4204980000, 0.5211230000, 0.6925460000, 0.9811170000, 1.5343300000");
                }
            }
            internal_power () {
                related_pin : "B2";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.0132840480, 0.0142225376, 0.0165222400, 0.0221468480, 0.0359096640, 0.0695527040, 0.1515600000", \
                        "0.0131779360, 0.0141232576, 0.0164355200, 0.0220793280, 0.0358675840, 0.0695184640, 0.1515248000", \
                        "0.0130366560, 0.0139854336, 0.0163062400, 0.0219742080, 0.0358026240, 0.0695200640, 0.1516528000", \
                        "0.0129287040, 0.0138717536, 0.0161840000, 0.0218460480, 0.0356931840, 0.0694975040, 0.1518368000", \
                        "0.0128986720, 0.0138351776, 0.0161366400, 0.0217767680, 0.0355935040, 0.0694312640, 0.1520848000", \
                        "0.0129189280, 0.0138551136, 0.0161497600, 0.0217750080, 0.0355642240, 0.0693655040, 0.1522080000", \
                        "0.0129768000, 0.0139105216, 0.0162011200, 0.0218190080, 0.0355906240, 0.0693591040, 0.1521776000");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.0007634864, -0.0001579056, -0.0024256688, -0.0080045600, -0.0217276768, -0.0553860592, -0.1380214080", \
                        "0.0007763776, -0.0001406880, -0.0024011760, -0.0079721776, -0.0216815600, -0.0553631648, -0.1380733312", \
                        "0.0007377872, -0.0001733136, -0.0024207744, -0.0079737456, -0.0216658528, -0.0553381504, -0.1380295680", \
                        "0.0006221696, -0.0002810160, -0.0025122016, -0.0080352448, -0.0216943968, -0.0553413152, -0.1380212480", \
                        "0.0004595856, -0.0004463232, -0.0026763936, -0.0081815856, -0.0217950608, -0.0553938656, -0.1380430400", \
                        "0.0003579184, -0.0005585856, -0.0028097984, -0.0083442656, -0.0219637408, -0.0555190192, -0.1381111808", \
                        "0.0003249312, -0.0005967552, -0.0028619760, -0.0084266960, -0.0220993904, -0.0556916480, -0.1382516704");
                }
            }
            timing () {
                related_pin : "B2";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.2333240000, 0.2579300000, 0.3174440000, 0.4612340000, 0.8101160000, 1.6611500000, 3.7446600000", \
                        "0.2403920000, 0.2651680000, 0.3250210000, 0.4692980000, 0.8186480000, 1.6700000000, 3.7527700000", \
                        "0.2653190000, 0.2901680000, 0.3502630000, 0.4951520000, 0.8454590000, 1.6978300000, 3.7818200000", \
                        "0.3436060000, 0.3683390000, 0.4282490000, 0.5730580000, 0.9238850000, 1.7774700000, 3.8630500000", \
                        "0.5723460000, 0.5968900000, 0.6564740000, 0.8006740000, 1.1507700000, 2.0043900000, 4.0912000000", \
                        "1.1725500000, 1.2084700000, 1.2879200000, 1.4505100000, 1.7988300000, 2.6506600000, 4.7367100000", \
                        "2.5296100000, 2.5957000000, 2.7414900000, 3.0340200000, 3.5658500000, 4.4835500000, 6.5642800000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.0551685000, 0.0613344000, 0.0759007000, 0.1103540000, 0.1931080000, 0.3946880000, 0.8887920000", \
                        "0.0640498000, 0.0702553000, 0.0848957000, 0.1194660000, 0.2023820000, 0.4039650000, 0.8966830000", \
                        "0.0867652000, 0.0929905000, 0.1076940000, 0.1423900000, 0.2254820000, 0.4273880000, 0.9209760000", \
                        "0.1401090000, 0.1474960000, 0.1640920000, 0.2002250000, 0.2835730000, 0.4857590000, 0.9799910000", \
                        "0.2458030000, 0.2579180000, 0.2841660000, 0.3367650000, 0.4380790000, 0.6456770000, 1.1407100000", \
                        "0.4365360000, 0.4594440000, 0.5085080000, 0.6040520000, 0.7728640000, 1.0589500000, 1.5899400000", \
                        "0.7402790000, 0.7878530000, 0.8885030000, 1.0792400000, 1.4021700000, 1.9096000000, 2.6986800000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.1910890000, 0.2222090000, 0.2979390000, 0.4822470000, 0.9320110000, 2.0322800000, 4.7281100000", \
                        "0.1910940000, 0.2222120000, 0.2979400000, 0.4822490000, 0.9320110000, 2.0322800000, 4.7281100000", \
                        "0.1911000000, 0.2222200000, 0.2979440000, 0.4822520000, 0.9320130000, 2.0322800000, 4.7281100000", \
                        "0.1911140000, 0.2222270000, 0.2979530000, 0.4822590000, 0.9320160000, 2.0322800000, 4.7281100000", \
                        "0.1994930000, 0.2279690000, 0.2995550000, 0.4822540000, 0.9320290000, 2.0322900000, 4.7281200000", \
                        "0.3253660000, 0.3539080000, 0.4157750000, 0.5539070000, 0.9469650000, 2.0323100000, 4.7281400000", \
                        "0.6372460000, 0.6851670000, 0.7857670000, 0.9782890000, 1.3240100000, 2.1624600000, 4.7282200000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0012268300, 0.0030102500, 0.0073861500, 0.0181232000, 0.0444682000, 0.1091100000");
                    values("0.0372257000, 0.0444240000, 0.0620978000, 0.1056210000, 0.2129440000, 0.4768520000, 1.1245700000", \
                        "0.0372216000, 0.0444256000, 0.0620894000, 0.1056160000, 0.2129540000, 0.4768510000, 1.1245700000", \
                        "0.0370599000, 0.0442849000, 0.0620289000, 0.1056180000, 0.2129560000, 0.4768520000, 1.1245700000", \
                        "0.0458891000, 0.0526726000, 0.0686206000, 0.1088260000, 0.2131520000, 0.4768650000, 1.1245900000", \
                        "0.0792642000, 0.0879226000, 0.1071970000, 0.1487240000, 0.2411570000, 0.4834400000, 1.1245900000", \
                        "0.1609750000, 0.1752290000, 0.2056630000, 0.2648450000, 0.3747950000, 0.5990930000, 1.1625900000", \
                        "0.3591630000, 0.3845240000, 0.4372150000, 0.5357400000, 0.7034990000, 0.9885360000, 1.5393900000");
                }
            }
        }
    }
}
