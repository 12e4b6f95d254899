/* aoi211_1 at ss_n40C_1v60: written by tcl/char.tcl from ngspice runs on aoi211_1.rc.spice (aoi211_1); do not edit. */
library ("dulab_aoi211_1__ss_n40C_1v60") {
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
    cell ("aoi211_1") {
        leakage_power () {
            value : 1.882299e-07;
            when : "!A1&!A2&!B1&!C1";
        }
        leakage_power () {
            value : 3.949584e-04;
            when : "!A1&!A2&!B1&C1";
        }
        leakage_power () {
            value : 9.342333e-07;
            when : "!A1&!A2&B1&!C1";
        }
        leakage_power () {
            value : 3.949584e-04;
            when : "!A1&!A2&B1&C1";
        }
        leakage_power () {
            value : 2.710654e-07;
            when : "!A1&A2&!B1&!C1";
        }
        leakage_power () {
            value : 3.949584e-04;
            when : "!A1&A2&!B1&C1";
        }
        leakage_power () {
            value : 9.346525e-07;
            when : "!A1&A2&B1&!C1";
        }
        leakage_power () {
            value : 3.949584e-04;
            when : "!A1&A2&B1&C1";
        }
        leakage_power () {
            value : 2.465368e-07;
            when : "A1&!A2&!B1&!C1";
        }
        leakage_power () {
            value : 3.949584e-04;
            when : "A1&!A2&!B1&C1";
        }
        leakage_power () {
            value : 9.344445e-07;
            when : "A1&!A2&B1&!C1";
        }
        leakage_power () {
            value : 3.949584e-04;
            when : "A1&!A2&B1&C1";
        }
        leakage_power () {
            value : 1.137669e-06;
            when : "A1&A2&!B1&!C1";
        }
        leakage_power () {
            value : 3.949584e-04;
            when : "A1&A2&!B1&C1";
        }
        leakage_power () {
            value : 9.334799e-07;
            when : "A1&A2&B1&!C1";
        }
        leakage_power () {
            value : 3.949584e-04;
            when : "A1&A2&B1&C1";
        }
        area : 7.5072000000;
        cell_footprint : "dulab__aoi211";
        cell_leakage_power : 1.978280e-04;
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
            capacitance : 0.0023840562;
            rise_capacitance : 0.0023851375;
            fall_capacitance : 0.0023829750;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("-0.0021141600, -0.0021055840, -0.0020980160, -0.0020892000, -0.0020716800, -0.0020458560, -0.0020150240");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0028307360, 0.0028479840, 0.0028507840, 0.0028520480, 0.0028512800, 0.0028497600, 0.0028483200");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("A2") {
            direction : "input";
            capacitance : 0.0022601875;
            rise_capacitance : 0.0022711000;
            fall_capacitance : 0.0022492750;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("-0.0024298400, -0.0024224320, -0.0024192800, -0.0024193760, -0.0024189120, -0.0024187520, -0.0024184320");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0023929120, 0.0024107040, 0.0024140320, 0.0024162880, 0.0024168160, 0.0024173280, 0.0024176480");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("B1") {
            direction : "input";
            capacitance : 0.0023598625;
            rise_capacitance : 0.0023603312;
            fall_capacitance : 0.0023593938;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("-0.0022683040, -0.0022794720, -0.0023006240, -0.0023225440, -0.0023367040, -0.0023462880, -0.0023534240");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0022552640, 0.0022745920, 0.0022985920, 0.0023212000, 0.0023355360, 0.0023451040, 0.0023520480");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("C1") {
            direction : "input";
            capacitance : 0.0023758375;
            rise_capacitance : 0.0023763313;
            fall_capacitance : 0.0023753437;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("-0.0012465456, -0.0012494208, -0.0012502224, -0.0012509264, -0.0012510800, -0.0012512528, -0.0012511536");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    values("0.0012566608, 0.0012538624, 0.0012522608, 0.0012522144, 0.0012522576, 0.0012522816, 0.0012522176");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "!((A1 & A2) | B1 | C1)";
            max_capacitance : 0.0181932922;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                related_pin : "A1";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011439900, 0.0026174200, 0.0059885900, 0.0137017000, 0.0313492000, 0.0717263000");
                    values("0.0131012800, 0.0139510208, 0.0158741824, 0.0202163648, 0.0298405440, 0.0504429440, 0.1044431360", \
                        "0.0129880960, 0.0138486368, 0.0157973824, 0.0201822848, 0.0299079040, 0.0507002240, 0.1044975360", \
                        "0.0128150560, 0.0136739808, 0.0156258624, 0.0200429248, 0.0298939840, 0.0510463040, 0.0954463360", \
                        "0.0127034400, 0.0135474368, 0.0154748224, 0.0198718848, 0.0298331840, 0.0516888640, 0.0975359360", \
                        "0.0126859040, 0.0135204608, 0.0154281024, 0.0197862848, 0.0297387840, 0.0522935040, 0.1011535360", \
                        "0.0127176800, 0.0135478688, 0.0154461824, 0.0197848448, 0.0296997440, 0.0523615040, 0.1038463360", \
                        "0.0127624960, 0.0135911168, 0.0154850624, 0.0198158848, 0.0297130240, 0.0523418240, 0.1040911360");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011439900, 0.0026174200, 0.0059885900, 0.0137017000, 0.0313492000, 0.0717263000");
                    values("0.0022210240, 0.0014028928, -0.0004695136, -0.0047572192, -0.0145874720, -0.0370763520, -0.0885252160", \
                        "0.0021885600, 0.0013708128, -0.0005010176, -0.0047883392, -0.0146128640, -0.0371275200, -0.0886353120", \
                        "0.0021329920, 0.0013148608, -0.0005567776, -0.0048442592, -0.0146699360, -0.0371885760, -0.0887798240", \
                        "0.0020640480, 0.0012487328, -0.0006197856, -0.0049025952, -0.0147256160, -0.0372445920, -0.0888396320", \
                        "0.0019891200, 0.0011763168, -0.0006860096, -0.0049593152, -0.0147698240, -0.0372797920, -0.0888712640", \
                        "0.0019508320, 0.0011353888, -0.0007313536, -0.0050081472, -0.0148142400, -0.0373110720, -0.0888910560", \
                        "0.0019836800, 0.0011647648, -0.0007099616, -0.0050016512, -0.0148295520, -0.0373412480, -0.0889166880");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011439900, 0.0026174200, 0.0059885900, 0.0137017000, 0.0313492000, 0.0717263000");
                    values("0.3176060000, 0.3515510000, 0.4282840000, 0.6016310000, 0.9948930000, 1.8908300000, 3.9397400000", \
                        "0.3238030000, 0.3581380000, 0.4356950000, 0.6103970000, 1.0051100000, 1.9020500000, 3.9490900000", \
                        "0.3483140000, 0.3825190000, 0.4601560000, 0.6357300000, 1.0323200000, 1.9313600000, 3.9791500000", \
                        "0.4276870000, 0.4613590000, 0.5380590000, 0.7125740000, 1.1092600000, 2.0103600000, 4.0610500000", \
                        "0.6450760000, 0.6783840000, 0.7542940000, 0.9272440000, 1.3216000000, 2.2213700000, 4.2736800000", \
                        "1.2036500000, 1.2427600000, 1.3280900000, 1.5094200000, 1.9024600000, 2.7993700000, 4.8489300000", \
                        "2.5653500000, 2.6244000000, 2.7477300000, 2.9938800000, 3.4730400000, 4.4120100000, 6.4603700000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011439900, 0.0026174200, 0.0059885900, 0.0137017000, 0.0313492000, 0.0717263000");
                    values("0.0486849000, 0.0544179000, 0.0670575000, 0.0945212000, 0.1541360000, 0.2856090000, 0.5820860000", \
                        "0.0567355000, 0.0624237000, 0.0749977000, 0.1023980000, 0.1620190000, 0.2936740000, 0.5881960000", \
                        "0.0799568000, 0.0854178000, 0.0976695000, 0.1247600000, 0.1842170000, 0.3159310000, 0.6124970000", \
                        "0.1405930000, 0.1474700000, 0.1617190000, 0.1894040000, 0.2476270000, 0.3789520000, 0.6756070000", \
                        "0.2515360000, 0.2631380000, 0.2872050000, 0.3337730000, 0.4171320000, 0.5585530000, 0.8540970000", \
                        "0.4399850000, 0.4607890000, 0.5039350000, 0.5870110000, 0.7338590000, 0.9752460000, 1.3562300000", \
                        "0.7165730000, 0.7568150000, 0.8398370000, 0.9980170000, 1.2722100000, 1.7107800000, 2.3801500000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011439900, 0.0026174200, 0.0059885900, 0.0137017000, 0.0313492000, 0.0717263000");
                    values("0.2693620000, 0.3108200000, 0.4056590000, 0.6225760000, 1.1184600000, 2.2523600000, 4.8461400000", \
                        "0.2693710000, 0.3108250000, 0.4056630000, 0.6225770000, 1.1184600000, 2.2523600000, 4.8461500000", \
                        "0.2693850000, 0.3108330000, 0.4056720000, 0.6225800000, 1.1184600000, 2.2523600000, 4.8461100000", \
                        "0.2694130000, 0.3108480000, 0.4056820000, 0.6225850000, 1.1184600000, 2.2523600000, 4.8461200000", \
                        "0.2717340000, 0.3121560000, 0.4060180000, 0.6226090000, 1.1184700000, 2.2523700000, 4.8461200000", \
                        "0.3282340000, 0.3668370000, 0.4523740000, 0.6504790000, 1.1247200000, 2.2523900000, 4.8461400000", \
                        "0.5140510000, 0.5572880000, 0.6513480000, 0.8556940000, 1.2986900000, 2.3230200000, 4.8466900000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011439900, 0.0026174200, 0.0059885900, 0.0137017000, 0.0313492000, 0.0717263000");
                    values("0.0533444000, 0.0598409000, 0.0744027000, 0.1069310000, 0.1800980000, 0.3470410000, 0.7306380000", \
                        "0.0526339000, 0.0591986000, 0.0738523000, 0.1065310000, 0.1798670000, 0.3469690000, 0.7306390000", \
                        "0.0517082000, 0.0579196000, 0.0722718000, 0.1055620000, 0.1794670000, 0.3468670000, 0.7304520000", \
                        "0.0709469000, 0.0761318000, 0.0869156000, 0.1131430000, 0.1800210000, 0.3465400000, 0.7304340000", \
                        "0.1228270000, 0.1308840000, 0.1474410000, 0.1795710000, 0.2388120000, 0.3705790000, 0.7304340000", \
                        "0.2335140000, 0.2475480000, 0.2759470000, 0.3292580000, 0.4219600000, 0.5778040000, 0.8596540000", \
                        "0.4859010000, 0.5122620000, 0.5643180000, 0.6585420000, 0.8152990000, 1.0647400000, 1.4618900000");
                }
            }
            internal_power () {
                related_pin : "A2";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011439900, 0.0026174200, 0.0059885900, 0.0137017000, 0.0313492000, 0.0717263000");
                    values("0.0149579360, 0.0157886528, 0.0176817024, 0.0219725248, 0.0314250240, 0.0513547840, 0.1062543360", \
                        "0.0148977760, 0.0157339328, 0.0176401024, 0.0219552448, 0.0315018240, 0.0516493440, 0.1062335360", \
                        "0.0148153440, 0.0156552128, 0.0175690624, 0.0219139648, 0.0315931840, 0.0521424640, 0.1063039360", \
                        "0.0147728640, 0.0156078528, 0.0175156224, 0.0218707648, 0.0317226240, 0.0531248640, 0.0974143360", \
                        "0.0147976960, 0.0156280128, 0.0175271424, 0.0218683648, 0.0317847040, 0.0541800640, 0.1020191360", \
                        "0.0148614240, 0.0156894528, 0.0175841024, 0.0219152448, 0.0318191040, 0.0544525440, 0.1057343360", \
                        "0.0149406240, 0.0157678528, 0.0176596224, 0.0219869248, 0.0318776640, 0.0544955840, 0.1062223360");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011439900, 0.0026174200, 0.0059885900, 0.0137017000, 0.0313492000, 0.0717263000");
                    values("0.0021863520, 0.0013681088, -0.0005047616, -0.0047907552, -0.0146246880, -0.0371182080, -0.0885751840", \
                        "0.0021509120, 0.0013332768, -0.0005383776, -0.0048255552, -0.0146488320, -0.0371624160, -0.0886756480", \
                        "0.0021007520, 0.0012819968, -0.0005908416, -0.0048799712, -0.0147071680, -0.0372268320, -0.0887146240", \
                        "0.0020562080, 0.0012384288, -0.0006341856, -0.0049232032, -0.0147526720, -0.0372764960, -0.0888745600", \
                        "0.0020286240, 0.0012118528, -0.0006581536, -0.0049440192, -0.0147707680, -0.0372959840, -0.0888974720", \
                        "0.0020358240, 0.0012177088, -0.0006550656, -0.0049436032, -0.0147702560, -0.0372935360, -0.0888970880", \
                        "0.0020917280, 0.0012711008, -0.0006059616, -0.0049037312, -0.0147441120, -0.0372783680, -0.0888851680");
                }
            }
            timing () {
                related_pin : "A2";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011439900, 0.0026174200, 0.0059885900, 0.0137017000, 0.0313492000, 0.0717263000");
                    values("0.3896750000, 0.4243190000, 0.5030640000, 0.6818530000, 1.0881800000, 2.0133100000, 4.1297500000", \
                        "0.3976210000, 0.4324520000, 0.5115440000, 0.6908310000, 1.0977100000, 2.0237300000, 4.1367200000", \
                        "0.4251580000, 0.4600550000, 0.5393580000, 0.7191700000, 1.1269100000, 2.0539300000, 4.1694000000", \
                        "0.5062340000, 0.5409650000, 0.6199980000, 0.7995870000, 1.2076200000, 2.1357200000, 4.2510900000", \
                        "0.7230720000, 0.7576210000, 0.8362800000, 1.0151600000, 1.4222300000, 2.3499200000, 4.4662100000", \
                        "1.2905000000, 1.3285400000, 1.4125800000, 1.5942600000, 2.0006000000, 2.9268200000, 5.0418000000", \
                        "2.6908300000, 2.7441600000, 2.8587700000, 3.0958000000, 3.5720800000, 4.5284700000, 6.6432500000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011439900, 0.0026174200, 0.0059885900, 0.0137017000, 0.0313492000, 0.0717263000");
                    values("0.0545872000, 0.0602682000, 0.0728277000, 0.1002190000, 0.1598250000, 0.2913430000, 0.5879280000", \
                        "0.0629177000, 0.0685748000, 0.0810942000, 0.1084310000, 0.1680160000, 0.2996320000, 0.5934100000", \
                        "0.0842228000, 0.0897941000, 0.1021890000, 0.1294050000, 0.1889460000, 0.3207440000, 0.6165350000", \
                        "0.1395920000, 0.1459770000, 0.1596040000, 0.1877140000, 0.2468930000, 0.3786820000, 0.6756080000", \
                        "0.2551390000, 0.2650570000, 0.2856860000, 0.3260020000, 0.4009420000, 0.5414520000, 0.8391040000", \
                        "0.4711210000, 0.4889570000, 0.5259480000, 0.5972980000, 0.7237150000, 0.9339990000, 1.2895800000", \
                        "0.8368930000, 0.8720550000, 0.9447400000, 1.0834700000, 1.3238400000, 1.7069800000, 2.2904300000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011439900, 0.0026174200, 0.0059885900, 0.0137017000, 0.0313492000, 0.0717263000");
                    values("0.3229520000, 0.3660840000, 0.4645440000, 0.6891570000, 1.2018700000, 2.3729600000, 5.0502900000", \
                        "0.3229530000, 0.3660870000, 0.4645490000, 0.6891540000, 1.2018600000, 2.3729600000, 5.0503000000", \
                        "0.3229620000, 0.3660960000, 0.4645600000, 0.6891600000, 1.2018600000, 2.3729600000, 5.0503000000", \
                        "0.3229790000, 0.3661070000, 0.4645760000, 0.6892110000, 1.2018500000, 2.3729500000, 5.0502300000", \
                        "0.3234550000, 0.3663700000, 0.4646520000, 0.6892530000, 1.2019000000, 2.3729400000, 5.0502200000", \
                        "0.3692530000, 0.4090020000, 0.4989890000, 0.7091540000, 1.2053300000, 2.3730400000, 5.0502900000", \
                        "0.5430790000, 0.5876880000, 0.6855650000, 0.8985860000, 1.3596000000, 2.4327500000, 5.0504000000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011439900, 0.0026174200, 0.0059885900, 0.0137017000, 0.0313492000, 0.0717263000");
                    values("0.0529592000, 0.0594508000, 0.0740528000, 0.1066750000, 0.1799640000, 0.3470050000, 0.7306020000", \
                        "0.0525014000, 0.0590085000, 0.0736455000, 0.1063400000, 0.1797680000, 0.3469370000, 0.7305930000", \
                        "0.0520764000, 0.0584231000, 0.0728708000, 0.1057900000, 0.1794920000, 0.3468680000, 0.7306220000", \
                        "0.0631412000, 0.0686740000, 0.0809387000, 0.1100610000, 0.1800370000, 0.3466510000, 0.7304390000", \
                        "0.1013880000, 0.1081100000, 0.1225530000, 0.1525760000, 0.2154220000, 0.3614470000, 0.7309150000", \
                        "0.1890380000, 0.2000700000, 0.2227510000, 0.2666160000, 0.3466760000, 0.4961900000, 0.8112300000", \
                        "0.3901340000, 0.4101790000, 0.4508950000, 0.5264740000, 0.6552270000, 0.8658040000, 1.2260600000");
                }
            }
            internal_power () {
                related_pin : "B1";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011439900, 0.0026174200, 0.0059885900, 0.0137017000, 0.0313492000, 0.0717263000");
                    values("0.0138828320, 0.0147214528, 0.0166260224, 0.0209301248, 0.0304139840, 0.0504247040, 0.1051663360", \
                        "0.0137847040, 0.0146267328, 0.0165442624, 0.0208778048, 0.0304543040, 0.0506645440, 0.1052639360", \
                        "0.0136604800, 0.0145014368, 0.0164188224, 0.0207749248, 0.0304858240, 0.0511122240, 0.1052735360", \
                        "0.0135730240, 0.0144092608, 0.0163161024, 0.0206698048, 0.0305299840, 0.0519896640, 0.0963935360", \
                        "0.0135385920, 0.0143691488, 0.0162708224, 0.0206118848, 0.0305259840, 0.0529287040, 0.1008447360", \
                        "0.0135396800, 0.0143680928, 0.0162634624, 0.0205954048, 0.0304976640, 0.0531314240, 0.1044079360", \
                        "0.0135548960, 0.0143823488, 0.0162748224, 0.0206027648, 0.0304944640, 0.0531146240, 0.1048415360");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011439900, 0.0026174200, 0.0059885900, 0.0137017000, 0.0313492000, 0.0717263000");
                    values("0.0008580528, 0.0000363040, -0.0018443456, -0.0061479872, -0.0160178240, -0.0385863152, -0.0900990560", \
                        "0.0008507968, 0.0000304816, -0.0018481200, -0.0061514368, -0.0160064160, -0.0385688896, -0.0902126848", \
                        "0.0008244880, 0.0000081808, -0.0018632048, -0.0061581008, -0.0160046800, -0.0385640192, -0.0901911520", \
                        "0.0007242816, -0.0000828384, -0.0019379264, -0.0062076176, -0.0160297968, -0.0385707920, -0.0902098784", \
                        "0.0005436976, -0.0002589616, -0.0021017152, -0.0063442720, -0.0161228320, -0.0386204704, -0.0902308432", \
                        "0.0003927952, -0.0004168832, -0.0022716912, -0.0065244688, -0.0162908864, -0.0387432560, -0.0903012624", \
                        "0.0003340816, -0.0004828400, -0.0023516640, -0.0066334784, -0.0164421632, -0.0389165216, -0.0904428368");
                }
            }
            timing () {
                related_pin : "B1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011439900, 0.0026174200, 0.0059885900, 0.0137017000, 0.0313492000, 0.0717263000");
                    values("0.3705110000, 0.4054210000, 0.4845380000, 0.6635630000, 1.0696500000, 1.9941900000, 4.1070000000", \
                        "0.3761230000, 0.4111610000, 0.4906460000, 0.6704590000, 1.0776400000, 2.0033300000, 4.1140400000", \
                        "0.4001990000, 0.4351300000, 0.5145290000, 0.6946110000, 1.1028300000, 2.0301200000, 4.1434900000", \
                        "0.4774680000, 0.5122180000, 0.5911450000, 0.7705400000, 1.1784000000, 2.1066300000, 4.2221300000", \
                        "0.6960720000, 0.7306090000, 0.8093040000, 0.9880350000, 1.3946900000, 2.3216500000, 4.4373600000", \
                        "1.2932400000, 1.3332300000, 1.4200100000, 1.6025900000, 2.0093300000, 2.9354900000, 5.0496700000", \
                        "2.7351700000, 2.8004600000, 2.9370600000, 3.2055800000, 3.7086900000, 4.6668700000, 6.7833900000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011439900, 0.0026174200, 0.0059885900, 0.0137017000, 0.0313492000, 0.0717263000");
                    values("0.0295614000, 0.0326974000, 0.0396442000, 0.0549086000, 0.0886833000, 0.1645530000, 0.3377720000", \
                        "0.0381837000, 0.0413048000, 0.0482359000, 0.0635131000, 0.0973677000, 0.1734720000, 0.3461120000", \
                        "0.0626196000, 0.0657754000, 0.0724265000, 0.0875083000, 0.1213450000, 0.1975780000, 0.3706990000", \
                        "0.1130040000, 0.1184860000, 0.1297390000, 0.1512210000, 0.1890280000, 0.2650060000, 0.4383710000", \
                        "0.2029200000, 0.2129790000, 0.2335590000, 0.2724960000, 0.3399740000, 0.4490460000, 0.6285780000", \
                        "0.3543860000, 0.3739310000, 0.4136420000, 0.4877500000, 0.6135600000, 0.8116550000, 1.1112100000", \
                        "0.5630140000, 0.6041330000, 0.6867520000, 0.8376960000, 1.0859900000, 1.4631000000, 2.0136900000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011439900, 0.0026174200, 0.0059885900, 0.0137017000, 0.0313492000, 0.0717263000");
                    values("0.3229440000, 0.3660800000, 0.4645450000, 0.6891560000, 1.2018700000, 2.3729600000, 5.0503100000", \
                        "0.3229500000, 0.3660850000, 0.4645490000, 0.6891540000, 1.2018600000, 2.3729600000, 5.0503000000", \
                        "0.3229560000, 0.3660920000, 0.4645590000, 0.6891630000, 1.2018600000, 2.3729600000, 5.0503000000", \
                        "0.3229770000, 0.3661060000, 0.4645790000, 0.6892260000, 1.2018500000, 2.3729500000, 5.0502300000", \
                        "0.3239850000, 0.3665990000, 0.4647270000, 0.6892660000, 1.2019100000, 2.3729800000, 5.0502600000", \
                        "0.3959820000, 0.4323060000, 0.5159400000, 0.7172230000, 1.2057300000, 2.3730400000, 5.0503000000", \
                        "0.6658310000, 0.7101310000, 0.8043970000, 1.0001900000, 1.4125800000, 2.4388500000, 5.0503700000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011439900, 0.0026174200, 0.0059885900, 0.0137017000, 0.0313492000, 0.0717263000");
                    values("0.0314499000, 0.0352552000, 0.0438826000, 0.0632287000, 0.1066620000, 0.2055550000, 0.4322260000", \
                        "0.0309161000, 0.0348398000, 0.0436298000, 0.0631214000, 0.1066270000, 0.2055590000, 0.4321450000", \
                        "0.0343668000, 0.0375863000, 0.0451855000, 0.0632337000, 0.1065150000, 0.2055590000, 0.4322470000", \
                        "0.0605141000, 0.0637278000, 0.0705681000, 0.0841905000, 0.1171600000, 0.2065810000, 0.4319990000", \
                        "0.1175910000, 0.1227380000, 0.1336150000, 0.1551380000, 0.1945640000, 0.2636780000, 0.4471840000", \
                        "0.2446870000, 0.2532750000, 0.2712060000, 0.3062790000, 0.3700060000, 0.4782410000, 0.6549460000", \
                        "0.5529530000, 0.5674020000, 0.5973720000, 0.6548040000, 0.7576190000, 0.9318530000, 1.2158500000");
                }
            }
            internal_power () {
                related_pin : "C1";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011439900, 0.0026174200, 0.0059885900, 0.0137017000, 0.0313492000, 0.0717263000");
                    values("0.0128808320, 0.0137222368, 0.0156333824, 0.0199478848, 0.0294895040, 0.0496448640, 0.1041407360", \
                        "0.0127525600, 0.0135977568, 0.0155207424, 0.0198659648, 0.0294859840, 0.0498282240, 0.1041663360", \
                        "0.0125969280, 0.0134406208, 0.0153636224, 0.0197315648, 0.0294815040, 0.0502378240, 0.1041183360", \
                        "0.0124760320, 0.0133131008, 0.0152242624, 0.0195859648, 0.0294691840, 0.0510299840, 0.0956575360", \
                        "0.0124097120, 0.0132422208, 0.0151463424, 0.0194917248, 0.0294141440, 0.0518485440, 0.0999151360", \
                        "0.0123788000, 0.0132085728, 0.0151057024, 0.0194422848, 0.0293511040, 0.0519935040, 0.1032991360", \
                        "0.0123736480, 0.0132012928, 0.0150949824, 0.0194251648, 0.0293202240, 0.0519466240, 0.1036831360");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011439900, 0.0026174200, 0.0059885900, 0.0137017000, 0.0313492000, 0.0717263000");
                    values("-0.0001969968, -0.0010138464, -0.0028891904, -0.0071920816, -0.0170564272, -0.0396265456, -0.0911863056", \
                        "-0.0002084720, -0.0010167904, -0.0028797168, -0.0071703376, -0.0170237280, -0.0395976864, -0.0912380960", \
                        "-0.0002736384, -0.0010680880, -0.0029079664, -0.0071698880, -0.0169974352, -0.0395567600, -0.0912259184", \
                        "-0.0004298160, -0.0012117840, -0.0030247968, -0.0072430256, -0.0170236752, -0.0395466656, -0.0911917088", \
                        "-0.0006583826, -0.0014442680, -0.0032544238, -0.0074440880, -0.0171619792, -0.0396174592, -0.0912154960", \
                        "-0.0008387760, -0.0016411952, -0.0034809896, -0.0077049314, -0.0174216016, -0.0398130096, -0.0913270896", \
                        "-0.0009265472, -0.0017398816, -0.0036032480, -0.0078735776, -0.0176589877, -0.0400925872, -0.0915600688");
                }
            }
            timing () {
                related_pin : "C1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011439900, 0.0026174200, 0.0059885900, 0.0137017000, 0.0313492000, 0.0717263000");
                    values("0.3204160000, 0.3553690000, 0.4345050000, 0.6134030000, 1.0190100000, 1.9426700000, 4.0532900000", \
                        "0.3245550000, 0.3596690000, 0.4392510000, 0.6190900000, 1.0260100000, 1.9510100000, 4.0594000000", \
                        "0.3456440000, 0.3806480000, 0.4601680000, 0.6403980000, 1.0486200000, 1.9755300000, 4.0864800000", \
                        "0.4189710000, 0.4537130000, 0.5327190000, 0.7122240000, 1.1201600000, 2.0482600000, 4.1631700000", \
                        "0.6372830000, 0.6717730000, 0.7503530000, 0.9289520000, 1.3354700000, 2.2623300000, 4.3777900000", \
                        "1.2400900000, 1.2823900000, 1.3714000000, 1.5507500000, 1.9551200000, 2.8796400000, 4.9928600000", \
                        "2.6049600000, 2.6805800000, 2.8374900000, 3.1406600000, 3.6822000000, 4.6350200000, 6.7420900000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011439900, 0.0026174200, 0.0059885900, 0.0137017000, 0.0313492000, 0.0717263000");
                    values("0.0265098000, 0.0294896000, 0.0361784000, 0.0511158000, 0.0846942000, 0.1608120000, 0.3352110000", \
                        "0.0351181000, 0.0381229000, 0.0448511000, 0.0598618000, 0.0935548000, 0.1699070000, 0.3438020000", \
                        "0.0585593000, 0.0620075000, 0.0689361000, 0.0838712000, 0.1176310000, 0.1941530000, 0.3684980000", \
                        "0.1039540000, 0.1101560000, 0.1226180000, 0.1457000000, 0.1852350000, 0.2616230000, 0.4361950000", \
                        "0.1835220000, 0.1951730000, 0.2184380000, 0.2609730000, 0.3322100000, 0.4445410000, 0.6263070000", \
                        "0.3125690000, 0.3357350000, 0.3814210000, 0.4634180000, 0.5972930000, 0.8021910000, 1.1071000000", \
                        "0.4682040000, 0.5182770000, 0.6154210000, 0.7848720000, 1.0511800000, 1.4426900000, 2.0041000000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011439900, 0.0026174200, 0.0059885900, 0.0137017000, 0.0313492000, 0.0717263000");
                    values("0.3229250000, 0.3660770000, 0.4645650000, 0.6892320000, 1.2019200000, 2.3730100000, 5.0503100000", \
                        "0.3229170000, 0.3660730000, 0.4645630000, 0.6892330000, 1.2019200000, 2.3730100000, 5.0503000000", \
                        "0.3228910000, 0.3660610000, 0.4645640000, 0.6892340000, 1.2019300000, 2.3730100000, 5.0503100000", \
                        "0.3227070000, 0.3659670000, 0.4645480000, 0.6892380000, 1.2019300000, 2.3730100000, 5.0502800000", \
                        "0.3214080000, 0.3634930000, 0.4617790000, 0.6891320000, 1.2019400000, 2.3730200000, 5.0502800000", \
                        "0.4395650000, 0.4729450000, 0.5459610000, 0.7312200000, 1.2053700000, 2.3730500000, 5.0503000000", \
                        "0.8125170000, 0.8608650000, 0.9607490000, 1.1557100000, 1.5257400000, 2.4731300000, 5.0503600000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0281727000, 0.0793701000, 0.2236070000, 0.6299610000, 1.7747700000, 5.0000000000");
                    index_2("0.0005000000, 0.0011439900, 0.0026174200, 0.0059885900, 0.0137017000, 0.0313492000, 0.0717263000");
                    values("0.0271005000, 0.0310862000, 0.0401120000, 0.0601414000, 0.1045450000, 0.2048930000, 0.4342010000", \
                        "0.0269512000, 0.0309981000, 0.0400814000, 0.0601410000, 0.1045500000, 0.2048910000, 0.4341010000", \
                        "0.0326920000, 0.0357488000, 0.0431425000, 0.0610325000, 0.1045090000, 0.2048940000, 0.4342160000", \
                        "0.0618379000, 0.0648524000, 0.0714564000, 0.0849992000, 0.1170380000, 0.2063480000, 0.4339580000", \
                        "0.1246950000, 0.1290370000, 0.1386710000, 0.1588090000, 0.1972080000, 0.2659190000, 0.4499260000", \
                        "0.2683780000, 0.2743950000, 0.2882380000, 0.3183370000, 0.3776580000, 0.4833140000, 0.6598730000", \
                        "0.6220020000, 0.6291520000, 0.6471990000, 0.6897620000, 0.7790740000, 0.9444650000, 1.2246900000");
                }
            }
        }
    }
}
