/* oai22_1 at tt_025C_1v80: written by tcl/char.tcl from ngspice runs on oai22_1.rc.spice (oai22_1); do not edit. */
library ("dulab_oai22_1__tt_025C_1v80") {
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
    cell ("oai22_1") {
        leakage_power () {
            value : 0.0000447642;
            when : "!A1&!A2&!B1&!B2";
        }
        leakage_power () {
            value : 0.0004092732;
            when : "!A1&!A2&!B1&B2";
        }
        leakage_power () {
            value : 0.0004092732;
            when : "!A1&!A2&B1&!B2";
        }
        leakage_power () {
            value : 0.0004092732;
            when : "!A1&!A2&B1&B2";
        }
        leakage_power () {
            value : 0.0003261384;
            when : "!A1&A2&!B1&!B2";
        }
        leakage_power () {
            value : 0.0000127898;
            when : "!A1&A2&!B1&B2";
        }
        leakage_power () {
            value : 0.0000127898;
            when : "!A1&A2&B1&!B2";
        }
        leakage_power () {
            value : 0.0000063949;
            when : "!A1&A2&B1&B2";
        }
        leakage_power () {
            value : 0.0003261384;
            when : "A1&!A2&!B1&!B2";
        }
        leakage_power () {
            value : 0.0000127898;
            when : "A1&!A2&!B1&B2";
        }
        leakage_power () {
            value : 0.0000127898;
            when : "A1&!A2&B1&!B2";
        }
        leakage_power () {
            value : 0.0000063949;
            when : "A1&!A2&B1&B2";
        }
        leakage_power () {
            value : 0.0003325338;
            when : "A1&A2&!B1&!B2";
        }
        leakage_power () {
            value : 0.0000063949;
            when : "A1&A2&!B1&B2";
        }
        leakage_power () {
            value : 0.0000063949;
            when : "A1&A2&B1&!B2";
        }
        leakage_power () {
            value : 0.0000000000;
            when : "A1&A2&B1&B2";
        }
        area : 7.5072000000;
        cell_leakage_power : 0.0001458833;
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
            capacitance : 0.0025604250;
            rise_capacitance : 0.0025613389;
            fall_capacitance : 0.0025595111;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0009663750, 0.0009962982, 0.0010148076, 0.0010380438, 0.0010762074, 0.0011370978, 0.0012214656");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0035311680, 0.0035530920, 0.0035604540, 0.0035627760, 0.0035625780, 0.0035605440, 0.0035579520");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("A2") {
            direction : "input";
            capacitance : 0.0026537222;
            rise_capacitance : 0.0026541444;
            fall_capacitance : 0.0026533000;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0010213002, 0.0010273176, 0.0010395126, 0.0010596222, 0.0010960092, 0.0011554452, 0.0012385764");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0035447940, 0.0035478900, 0.0035480700, 0.0035476200, 0.0035456580, 0.0035439480, 0.0035416080");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("B1") {
            direction : "input";
            capacitance : 0.0024004667;
            rise_capacitance : 0.0024119167;
            fall_capacitance : 0.0023890167;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0028978920, -0.0028735380, -0.0028658700, -0.0028625760, -0.0028614060, -0.0028608480, -0.0028604700");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0028216800, 0.0028428660, 0.0028508220, 0.0028544400, 0.0028561500, 0.0028567800, 0.0028571400");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("B2") {
            direction : "input";
            capacitance : 0.0025123972;
            rise_capacitance : 0.0025235333;
            fall_capacitance : 0.0025012611;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0028438200, -0.0028427040, -0.0028407780, -0.0028401120, -0.0028401840, -0.0028400760, -0.0028401840");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0028326420, 0.0028358640, 0.0028370340, 0.0028377360, 0.0028373220, 0.0028375380, 0.0028377180");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "!((A1 | A2) & (B1 | B2))";
            max_capacitance : 0.0732522000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                related_pin : "A1";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011480100, 0.0026358500, 0.0060519500, 0.0138954000, 0.0319040000, 0.0732522000");
                    values("0.0195300000, 0.0206470638, 0.0231565230, 0.0287945010, 0.0415809720, 0.0708069600, 0.1378278360", \
                        "0.0193633200, 0.0204922638, 0.0230352030, 0.0287406810, 0.0416088720, 0.0708762600, 0.1378080360", \
                        "0.0191593800, 0.0202789638, 0.0228211830, 0.0285664410, 0.0415170720, 0.0709000200, 0.1379970360", \
                        "0.0190087200, 0.0201045438, 0.0226095030, 0.0283220010, 0.0413016120, 0.0707763600, 0.1379952360", \
                        "0.0189437400, 0.0200226438, 0.0224916030, 0.0281393010, 0.0410535720, 0.0705423600, 0.1378566360", \
                        "0.0190328400, 0.0200914038, 0.0225240030, 0.0281085210, 0.0409252320, 0.0703112400, 0.1376208360", \
                        "0.0197285400, 0.0207298638, 0.0230647230, 0.0285115410, 0.0411570720, 0.0703427400, 0.1374696360");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011480100, 0.0026358500, 0.0060519500, 0.0138954000, 0.0319040000, 0.0732522000");
                    values("-0.0021831606, -0.0032304222, -0.0056407428, -0.0111837402, -0.0239235282, -0.0531330444, -0.1201390056", \
                        "-0.0022704192, -0.0033146730, -0.0057163176, -0.0112429206, -0.0239466330, -0.0531261738, -0.1201667742", \
                        "-0.0024011910, -0.0034394166, -0.0058278888, -0.0113344956, -0.0240154038, -0.0531750060, -0.1201573710", \
                        "-0.0025696494, -0.0036022302, -0.0059784156, -0.0114586866, -0.0241049754, -0.0532310994, -0.1201870926", \
                        "-0.0027185040, -0.0037520802, -0.0061292790, -0.0116022816, -0.0242211762, -0.0533071782, -0.1202292864", \
                        "-0.0026283960, -0.0036813222, -0.0060934230, -0.0116167770, -0.0242779914, -0.0533704680, -0.1202724000", \
                        "-0.0017926416, -0.0028825794, -0.0053707626, -0.0110315610, -0.0238894974, -0.0531718938, -0.1201870296");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011480100, 0.0026358500, 0.0060519500, 0.0138954000, 0.0319040000, 0.0732522000");
                    values("0.0788397000, 0.0897363000, 0.1141460000, 0.1689150000, 0.2930140000, 0.5765110000, 1.2271400000", \
                        "0.0834309000, 0.0944368000, 0.1191530000, 0.1744950000, 0.2992660000, 0.5833900000, 1.2337600000", \
                        "0.0948813000, 0.1057870000, 0.1304930000, 0.1861580000, 0.3116400000, 0.5965530000, 1.2476900000", \
                        "0.1213890000, 0.1321010000, 0.1564500000, 0.2118340000, 0.3375890000, 0.6233320000, 1.2755400000", \
                        "0.1731590000, 0.1865580000, 0.2147460000, 0.2717790000, 0.3971320000, 0.6831200000, 1.3362000000", \
                        "0.2617890000, 0.2813770000, 0.3207250000, 0.3954890000, 0.5357020000, 0.8221740000, 1.4757300000", \
                        "0.4113300000, 0.4414230000, 0.5017430000, 0.6130320000, 0.8050970000, 1.1402900000, 1.7989900000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011480100, 0.0026358500, 0.0060519500, 0.0138954000, 0.0319040000, 0.0732522000");
                    values("0.0433532000, 0.0477298000, 0.0574535000, 0.0788641000, 0.1263680000, 0.2333320000, 0.4773940000", \
                        "0.0476194000, 0.0520168000, 0.0617623000, 0.0832251000, 0.1307980000, 0.2378680000, 0.4815790000", \
                        "0.0579458000, 0.0623369000, 0.0721033000, 0.0936271000, 0.1412920000, 0.2485130000, 0.4925690000", \
                        "0.0818836000, 0.0867906000, 0.0970427000, 0.1180860000, 0.1657330000, 0.2730470000, 0.5173510000", \
                        "0.1145090000, 0.1219100000, 0.1373730000, 0.1676500000, 0.2227990000, 0.3298960000, 0.5741560000", \
                        "0.1481740000, 0.1594930000, 0.1832000000, 0.2297630000, 0.3141980000, 0.4568640000, 0.7058010000", \
                        "0.1618090000, 0.1791460000, 0.2155030000, 0.2873370000, 0.4180850000, 0.6379770000, 0.9889650000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011480100, 0.0026358500, 0.0060519500, 0.0138954000, 0.0319040000, 0.0732522000");
                    values("0.0942820000, 0.1087150000, 0.1416480000, 0.2165800000, 0.3874330000, 0.7787000000, 1.6762600000", \
                        "0.0943334000, 0.1087610000, 0.1416880000, 0.2166120000, 0.3874580000, 0.7787130000, 1.6762700000", \
                        "0.0944616000, 0.1088660000, 0.1417720000, 0.2166810000, 0.3875050000, 0.7787400000, 1.6762800000", \
                        "0.0973280000, 0.1107470000, 0.1423110000, 0.2168290000, 0.3876030000, 0.7788000000, 1.6763100000", \
                        "0.1183600000, 0.1293320000, 0.1565870000, 0.2237750000, 0.3880080000, 0.7789280000, 1.6763700000", \
                        "0.1725510000, 0.1840430000, 0.2102730000, 0.2698780000, 0.4130860000, 0.7820170000, 1.6765000000", \
                        "0.2753160000, 0.2890420000, 0.3199280000, 0.3866220000, 0.5282840000, 0.8496720000, 1.6862200000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011480100, 0.0026358500, 0.0060519500, 0.0138954000, 0.0319040000, 0.0732522000");
                    values("0.0412525000, 0.0464478000, 0.0583277000, 0.0855329000, 0.1480140000, 0.2916850000, 0.6217550000", \
                        "0.0411127000, 0.0463477000, 0.0582769000, 0.0855100000, 0.1480200000, 0.2916910000, 0.6217650000", \
                        "0.0403498000, 0.0455150000, 0.0575072000, 0.0853350000, 0.1480050000, 0.2916840000, 0.6217600000", \
                        "0.0498990000, 0.0541397000, 0.0640789000, 0.0881803000, 0.1478130000, 0.2916990000, 0.6217700000", \
                        "0.0741578000, 0.0802351000, 0.0927924000, 0.1176210000, 0.1672820000, 0.2952130000, 0.6217790000", \
                        "0.1191610000, 0.1281870000, 0.1464860000, 0.1811360000, 0.2433380000, 0.3562080000, 0.6368900000", \
                        "0.1971760000, 0.2113990000, 0.2400710000, 0.2932140000, 0.3841330000, 0.5348170000, 0.7944930000");
                }
            }
            internal_power () {
                related_pin : "A2";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011480100, 0.0026358500, 0.0060519500, 0.0138954000, 0.0319040000, 0.0732522000");
                    values("0.0156409380, 0.0167786838, 0.0193147830, 0.0249776010, 0.0377878320, 0.0670451400, 0.1341180360", \
                        "0.0153965520, 0.0165457638, 0.0191202030, 0.0248568210, 0.0377457120, 0.0670460400, 0.1340820360", \
                        "0.0151409520, 0.0162719838, 0.0188379630, 0.0246123810, 0.0375882120, 0.0669772800, 0.1340730360", \
                        "0.0149938560, 0.0160879518, 0.0185944230, 0.0243180810, 0.0373174920, 0.0668032200, 0.1340082360", \
                        "0.0150517440, 0.0161108298, 0.0185481630, 0.0241605810, 0.0370516320, 0.0665326800, 0.1338372360", \
                        "0.0154820880, 0.0165036438, 0.0188691030, 0.0243535410, 0.0370557720, 0.0663481800, 0.1336032360", \
                        "0.0167459040, 0.0177114438, 0.0199748430, 0.0252924210, 0.0377368920, 0.0666847800, 0.1336068360");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011480100, 0.0026358500, 0.0060519500, 0.0138954000, 0.0319040000, 0.0732522000");
                    values("-0.0018413280, -0.0028666800, -0.0052428798, -0.0107464176, -0.0234328986, -0.0525909708, -0.1195269804", \
                        "-0.0018827496, -0.0028988838, -0.0052561314, -0.0107278020, -0.0233862858, -0.0525459708, -0.1195706916", \
                        "-0.0020194596, -0.0030252006, -0.0053593902, -0.0107916912, -0.0234013356, -0.0525112002, -0.1194733314", \
                        "-0.0022624092, -0.0032638302, -0.0055818108, -0.0109718100, -0.0235156176, -0.0525614868, -0.1194697872", \
                        "-0.0024896610, -0.0035050770, -0.0058406076, -0.0112318236, -0.0237300426, -0.0526955796, -0.1195341966", \
                        "-0.0024038910, -0.0034554924, -0.0058584150, -0.0113461686, -0.0239195952, -0.0528766272, -0.1196503182", \
                        "-0.0014557320, -0.0025688160, -0.0050909868, -0.0107803890, -0.0236257236, -0.0528220782, -0.1196936604");
                }
            }
            timing () {
                related_pin : "A2";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011480100, 0.0026358500, 0.0060519500, 0.0138954000, 0.0319040000, 0.0732522000");
                    values("0.0648043000, 0.0758915000, 0.1005490000, 0.1555090000, 0.2796650000, 0.5630850000, 1.2135300000", \
                        "0.0679686000, 0.0791643000, 0.1041680000, 0.1598020000, 0.2847210000, 0.5687730000, 1.2189200000", \
                        "0.0783111000, 0.0893217000, 0.1142300000, 0.1702000000, 0.2959420000, 0.5809030000, 1.2318900000", \
                        "0.1067230000, 0.1171760000, 0.1414360000, 0.1968660000, 0.3227920000, 0.6086510000, 1.2607100000", \
                        "0.1620120000, 0.1770570000, 0.2070680000, 0.2635210000, 0.3882140000, 0.6739140000, 1.3268400000", \
                        "0.2508710000, 0.2736940000, 0.3192340000, 0.4028420000, 0.5455730000, 0.8288550000, 1.4809500000", \
                        "0.4015930000, 0.4348740000, 0.5024080000, 0.6286610000, 0.8447560000, 1.1932800000, 1.8423100000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011480100, 0.0026358500, 0.0060519500, 0.0138954000, 0.0319040000, 0.0732522000");
                    values("0.0346838000, 0.0390217000, 0.0486064000, 0.0697147000, 0.1167390000, 0.2231860000, 0.4668330000", \
                        "0.0392443000, 0.0436093000, 0.0532589000, 0.0744888000, 0.1216800000, 0.2283000000, 0.4715610000", \
                        "0.0499399000, 0.0541577000, 0.0637364000, 0.0850460000, 0.1324160000, 0.2392840000, 0.4829880000", \
                        "0.0708900000, 0.0764339000, 0.0877863000, 0.1095210000, 0.1568080000, 0.2638660000, 0.5078970000", \
                        "0.0956582000, 0.1041590000, 0.1215560000, 0.1546580000, 0.2129570000, 0.3205450000, 0.5646370000", \
                        "0.1166620000, 0.1297390000, 0.1566030000, 0.2078410000, 0.2977590000, 0.4453990000, 0.6960540000", \
                        "0.1106820000, 0.1307020000, 0.1719860000, 0.2512020000, 0.3907240000, 0.6189570000, 0.9763720000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011480100, 0.0026358500, 0.0060519500, 0.0138954000, 0.0319040000, 0.0732522000");
                    values("0.0942478000, 0.1087000000, 0.1416440000, 0.2165840000, 0.3874500000, 0.7787180000, 1.6762700000", \
                        "0.0942580000, 0.1087220000, 0.1416790000, 0.2166140000, 0.3874700000, 0.7787330000, 1.6762700000", \
                        "0.0940442000, 0.1086680000, 0.1417320000, 0.2166790000, 0.3875150000, 0.7787580000, 1.6762800000", \
                        "0.0997094000, 0.1121730000, 0.1424710000, 0.2167700000, 0.3876090000, 0.7788120000, 1.6763200000", \
                        "0.1337380000, 0.1427300000, 0.1661650000, 0.2273110000, 0.3877940000, 0.7789300000, 1.6763700000", \
                        "0.1997070000, 0.2128660000, 0.2409450000, 0.2973720000, 0.4259100000, 0.7816470000, 1.6764900000", \
                        "0.3100950000, 0.3290920000, 0.3694750000, 0.4487460000, 0.5937690000, 0.8839230000, 1.6863600000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011480100, 0.0026358500, 0.0060519500, 0.0138954000, 0.0319040000, 0.0732522000");
                    values("0.0333085000, 0.0384897000, 0.0503756000, 0.0776391000, 0.1402140000, 0.2839060000, 0.6138400000", \
                        "0.0329962000, 0.0382753000, 0.0502756000, 0.0776154000, 0.1402090000, 0.2839080000, 0.6138340000", \
                        "0.0332026000, 0.0381208000, 0.0496917000, 0.0772979000, 0.1401860000, 0.2839020000, 0.6138430000", \
                        "0.0446117000, 0.0493257000, 0.0587586000, 0.0817355000, 0.1402530000, 0.2839040000, 0.6138480000", \
                        "0.0687036000, 0.0749899000, 0.0878857000, 0.1130940000, 0.1621210000, 0.2881350000, 0.6138570000", \
                        "0.1128220000, 0.1223460000, 0.1413310000, 0.1766810000, 0.2392940000, 0.3518160000, 0.6299670000", \
                        "0.1900260000, 0.2049650000, 0.2346170000, 0.2888060000, 0.3803680000, 0.5310950000, 0.7903410000");
                }
            }
            internal_power () {
                related_pin : "B1";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011480100, 0.0026358500, 0.0060519500, 0.0138954000, 0.0319040000, 0.0732522000");
                    values("0.0235238400, 0.0245878038, 0.0270304830, 0.0326101410, 0.0453669120, 0.0745993800, 0.1416564360", \
                        "0.0234286200, 0.0244994238, 0.0269529030, 0.0325584810, 0.0453471120, 0.0745858800, 0.1415394360", \
                        "0.0233031600, 0.0243777438, 0.0268368030, 0.0324708210, 0.0452999520, 0.0746096400, 0.1416888360", \
                        "0.0231942600, 0.0242648838, 0.0267192630, 0.0323477010, 0.0451971720, 0.0745538400, 0.1417140360", \
                        "0.0231517800, 0.0242162838, 0.0266582430, 0.0322568010, 0.0450864720, 0.0744501600, 0.1416582360", \
                        "0.0232182000, 0.0242753238, 0.0267037830, 0.0322740810, 0.0450555120, 0.0743661000, 0.1415628360", \
                        "0.0237441600, 0.0247775238, 0.0271579230, 0.0326502810, 0.0453213720, 0.0744975000, 0.1415646360");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011480100, 0.0026358500, 0.0060519500, 0.0138954000, 0.0319040000, 0.0732522000");
                    values("-0.0021355200, -0.0031840776, -0.0055974204, -0.0111413556, -0.0238815306, -0.0530922024, -0.1201022244", \
                        "-0.0022068252, -0.0032537664, -0.0056599578, -0.0111915054, -0.0238996296, -0.0530821800, -0.1201258764", \
                        "-0.0023056794, -0.0033483204, -0.0057458286, -0.0112636422, -0.0239561514, -0.0531248022, -0.1201137084", \
                        "-0.0024400548, -0.0034761168, -0.0058623660, -0.0113588226, -0.0240248574, -0.0531680454, -0.1201369194", \
                        "-0.0026008308, -0.0036356544, -0.0060138342, -0.0114940422, -0.0241287444, -0.0532338768, -0.1201711752", \
                        "-0.0026998740, -0.0037410102, -0.0061292250, -0.0116202870, -0.0242501922, -0.0533272590, -0.1202271138", \
                        "-0.0024607746, -0.0035176878, -0.0059388354, -0.0114853356, -0.0241908606, -0.0533289042, -0.1202464116");
                }
            }
            timing () {
                related_pin : "B1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011480100, 0.0026358500, 0.0060519500, 0.0138954000, 0.0319040000, 0.0732522000");
                    values("0.1355130000, 0.1462750000, 0.1707040000, 0.2258330000, 0.3505780000, 0.6347340000, 1.2857400000", \
                        "0.1407540000, 0.1515830000, 0.1761200000, 0.2314690000, 0.3564660000, 0.6409770000, 1.2916500000", \
                        "0.1528380000, 0.1636960000, 0.1882900000, 0.2438780000, 0.3692160000, 0.6541370000, 1.3053200000", \
                        "0.1795780000, 0.1904150000, 0.2149760000, 0.2705560000, 0.3961210000, 0.6814920000, 1.3333800000", \
                        "0.2404560000, 0.2513020000, 0.2757950000, 0.3312410000, 0.4567930000, 0.7423680000, 1.3947200000", \
                        "0.3571080000, 0.3712930000, 0.4020580000, 0.4663070000, 0.5967310000, 0.8826520000, 1.5354100000", \
                        "0.5598160000, 0.5805630000, 0.6249460000, 0.7143650000, 0.8848830000, 1.2045200000, 1.8599700000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011480100, 0.0026358500, 0.0060519500, 0.0138954000, 0.0319040000, 0.0732522000");
                    values("0.0567637000, 0.0611386000, 0.0708620000, 0.0922801000, 0.1398130000, 0.2469150000, 0.4912380000", \
                        "0.0616211000, 0.0660185000, 0.0757565000, 0.0972010000, 0.1447620000, 0.2518350000, 0.4955370000", \
                        "0.0719246000, 0.0763351000, 0.0861117000, 0.1076170000, 0.1552620000, 0.2625040000, 0.5066050000", \
                        "0.0924151000, 0.0970402000, 0.1070320000, 0.1285910000, 0.1763670000, 0.2837580000, 0.5282240000", \
                        "0.1255890000, 0.1315500000, 0.1442180000, 0.1700970000, 0.2219900000, 0.3301950000, 0.5749940000", \
                        "0.1654610000, 0.1745600000, 0.1937370000, 0.2317330000, 0.3022100000, 0.4303960000, 0.6812430000", \
                        "0.1895640000, 0.2041430000, 0.2348440000, 0.2955000000, 0.4058200000, 0.5923480000, 0.9043670000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011480100, 0.0026358500, 0.0060519500, 0.0138954000, 0.0319040000, 0.0732522000");
                    values("0.1145800000, 0.1289280000, 0.1617310000, 0.2365550000, 0.4076010000, 0.7993990000, 1.6976700000", \
                        "0.1145780000, 0.1289290000, 0.1617240000, 0.2365560000, 0.4076020000, 0.7993980000, 1.6976700000", \
                        "0.1145750000, 0.1289270000, 0.1616910000, 0.2365600000, 0.4076050000, 0.7994000000, 1.6976800000", \
                        "0.1144940000, 0.1288700000, 0.1616720000, 0.2365620000, 0.4076120000, 0.7993990000, 1.6976800000", \
                        "0.1233030000, 0.1364880000, 0.1670190000, 0.2384510000, 0.4075900000, 0.7994060000, 1.6976900000", \
                        "0.1646820000, 0.1779280000, 0.2072130000, 0.2711090000, 0.4240310000, 0.8005200000, 1.6977000000", \
                        "0.2531320000, 0.2694360000, 0.3042810000, 0.3765630000, 0.5255800000, 0.8583090000, 1.7047600000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011480100, 0.0026358500, 0.0060519500, 0.0138954000, 0.0319040000, 0.0732522000");
                    values("0.0415573000, 0.0467323000, 0.0585487000, 0.0856502000, 0.1480450000, 0.2916880000, 0.6217620000", \
                        "0.0415498000, 0.0467262000, 0.0585363000, 0.0856498000, 0.1480420000, 0.2916950000, 0.6217450000", \
                        "0.0414244000, 0.0466269000, 0.0585063000, 0.0856484000, 0.1480390000, 0.2916950000, 0.6217620000", \
                        "0.0446653000, 0.0494583000, 0.0606007000, 0.0866875000, 0.1481000000, 0.2917050000, 0.6217640000", \
                        "0.0615165000, 0.0665483000, 0.0776891000, 0.1021260000, 0.1573740000, 0.2938010000, 0.6217740000", \
                        "0.0996688000, 0.1061920000, 0.1200780000, 0.1484460000, 0.2056430000, 0.3275740000, 0.6309820000", \
                        "0.1730770000, 0.1826740000, 0.2027220000, 0.2421980000, 0.3149540000, 0.4495820000, 0.7248710000");
                }
            }
            internal_power () {
                related_pin : "B2";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011480100, 0.0026358500, 0.0060519500, 0.0138954000, 0.0319040000, 0.0732522000");
                    values("0.0197204400, 0.0207872838, 0.0232333830, 0.0288184410, 0.0415842120, 0.0708373800, 0.1379376360", \
                        "0.0195647400, 0.0206398638, 0.0231007230, 0.0287136810, 0.0415080720, 0.0707707800, 0.1378188360", \
                        "0.0193689000, 0.0204479838, 0.0229164030, 0.0285583410, 0.0413950320, 0.0707040000, 0.1377828360", \
                        "0.0192108600, 0.0202829238, 0.0227403630, 0.0283747410, 0.0412330320, 0.0705934800, 0.1377414360", \
                        "0.0192081600, 0.0202658238, 0.0226962630, 0.0282788010, 0.0410931720, 0.0704484000, 0.1376460360", \
                        "0.0195370200, 0.0205757838, 0.0229664430, 0.0284755410, 0.0411754320, 0.0704073600, 0.1375506360", \
                        "0.0206348400, 0.0216451638, 0.0239766030, 0.0293721210, 0.0418803120, 0.0708481800, 0.1377198360");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011480100, 0.0026358500, 0.0060519500, 0.0138954000, 0.0319040000, 0.0732522000");
                    values("-0.0017993466, -0.0028334016, -0.0052223022, -0.0107376966, -0.0234321570, -0.0525960558, -0.1195383096", \
                        "-0.0018250452, -0.0028499886, -0.0052211916, -0.0107096418, -0.0233820468, -0.0525484314, -0.1195747992", \
                        "-0.0019399374, -0.0029538558, -0.0053028612, -0.0107569314, -0.0233873460, -0.0525123144, -0.1194826338", \
                        "-0.0021764412, -0.0031810608, -0.0055075140, -0.0109154160, -0.0234841590, -0.0525515904, -0.1194739380", \
                        "-0.0024632712, -0.0034728570, -0.0058011174, -0.0111888828, -0.0236953026, -0.0526786038, -0.1195333560", \
                        "-0.0026167680, -0.0036465048, -0.0060110028, -0.0114460578, -0.0239692590, -0.0528982974, -0.1196650278", \
                        "-0.0022989798, -0.0033637878, -0.0057962052, -0.0113444730, -0.0240144300, -0.0530500104, -0.1198152990");
                }
            }
            timing () {
                related_pin : "B2";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011480100, 0.0026358500, 0.0060519500, 0.0138954000, 0.0319040000, 0.0732522000");
                    values("0.1215130000, 0.1323070000, 0.1567620000, 0.2119070000, 0.3366090000, 0.6206500000, 1.2714600000", \
                        "0.1254700000, 0.1363440000, 0.1609500000, 0.2163670000, 0.3413710000, 0.6257410000, 1.2761700000", \
                        "0.1362900000, 0.1471960000, 0.1718740000, 0.2275750000, 0.3530170000, 0.6379170000, 1.2889200000", \
                        "0.1641020000, 0.1749450000, 0.1995210000, 0.2551550000, 0.3808130000, 0.6662340000, 1.3179600000", \
                        "0.2322580000, 0.2427650000, 0.2669470000, 0.3220180000, 0.4472010000, 0.7325500000, 1.3847500000", \
                        "0.3605930000, 0.3762870000, 0.4097420000, 0.4767530000, 0.6047260000, 0.8885340000, 1.5400000000", \
                        "0.5685410000, 0.5921080000, 0.6424810000, 0.7436860000, 0.9314070000, 1.2549100000, 1.9025300000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011480100, 0.0026358500, 0.0060519500, 0.0138954000, 0.0319040000, 0.0732522000");
                    values("0.0482860000, 0.0526060000, 0.0621556000, 0.0832113000, 0.1302080000, 0.2367600000, 0.4806560000", \
                        "0.0533729000, 0.0577285000, 0.0673456000, 0.0885041000, 0.1356170000, 0.2422010000, 0.4854410000", \
                        "0.0636436000, 0.0680344000, 0.0777290000, 0.0990187000, 0.1463120000, 0.2531530000, 0.4968810000", \
                        "0.0829048000, 0.0877336000, 0.0981078000, 0.1197860000, 0.1673280000, 0.2744280000, 0.5185910000", \
                        "0.1110620000, 0.1176940000, 0.1315260000, 0.1589090000, 0.2121500000, 0.3206680000, 0.5653020000", \
                        "0.1404200000, 0.1507790000, 0.1722480000, 0.2137570000, 0.2882320000, 0.4193710000, 0.6712950000", \
                        "0.1464370000, 0.1632580000, 0.1980550000, 0.2648650000, 0.3826030000, 0.5760020000, 0.8924820000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011480100, 0.0026358500, 0.0060519500, 0.0138954000, 0.0319040000, 0.0732522000");
                    values("0.1145770000, 0.1289270000, 0.1617340000, 0.2365540000, 0.4076050000, 0.7993990000, 1.6976800000", \
                        "0.1145810000, 0.1289270000, 0.1617250000, 0.2365520000, 0.4076020000, 0.7993950000, 1.6976800000", \
                        "0.1145650000, 0.1289210000, 0.1616910000, 0.2365580000, 0.4076060000, 0.7993960000, 1.6976800000", \
                        "0.1138090000, 0.1285000000, 0.1615830000, 0.2365580000, 0.4076120000, 0.7993990000, 1.6976700000", \
                        "0.1286240000, 0.1408550000, 0.1696290000, 0.2387840000, 0.4075710000, 0.7994120000, 1.6976900000", \
                        "0.1868140000, 0.2010320000, 0.2309130000, 0.2899610000, 0.4314930000, 0.7998500000, 1.6976900000", \
                        "0.2875970000, 0.3085300000, 0.3514550000, 0.4339070000, 0.5832830000, 0.8862460000, 1.7040600000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011480100, 0.0026358500, 0.0060519500, 0.0138954000, 0.0319040000, 0.0732522000");
                    values("0.0339154000, 0.0389961000, 0.0507010000, 0.0777327000, 0.1401320000, 0.2837820000, 0.6136920000", \
                        "0.0338813000, 0.0389763000, 0.0506979000, 0.0777306000, 0.1401320000, 0.2837830000, 0.6137080000", \
                        "0.0338121000, 0.0389134000, 0.0506716000, 0.0777255000, 0.1401370000, 0.2837840000, 0.6136970000", \
                        "0.0386255000, 0.0431190000, 0.0537365000, 0.0793042000, 0.1402770000, 0.2837910000, 0.6137240000", \
                        "0.0561912000, 0.0611881000, 0.0722530000, 0.0964636000, 0.1508340000, 0.2862310000, 0.6137310000", \
                        "0.0943623000, 0.1010880000, 0.1152490000, 0.1438400000, 0.2008270000, 0.3218360000, 0.6234750000", \
                        "0.1679530000, 0.1777620000, 0.1982750000, 0.2382270000, 0.3111980000, 0.4452890000, 0.7194530000");
                }
            }
        }
    }
}
