/* aoi22_1 at tt_025C_1v80: written by tcl/char.tcl from ngspice runs on aoi22_1.rc.spice (aoi22_1); do not edit. */
library ("dulab_aoi22_1__tt_025C_1v80") {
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
    cell ("aoi22_1") {
        leakage_power () {
            value : 3.472277e-05;
            when : "!A1&!A2&!B1&!B2";
        }
        leakage_power () {
            value : 2.213606e-04;
            when : "!A1&!A2&!B1&B2";
        }
        leakage_power () {
            value : 1.743839e-04;
            when : "!A1&!A2&B1&!B2";
        }
        leakage_power () {
            value : 5.414025e-03;
            when : "!A1&!A2&B1&B2";
        }
        leakage_power () {
            value : 2.220169e-04;
            when : "!A1&A2&!B1&!B2";
        }
        leakage_power () {
            value : 4.086560e-04;
            when : "!A1&A2&!B1&B2";
        }
        leakage_power () {
            value : 3.616773e-04;
            when : "!A1&A2&B1&!B2";
        }
        leakage_power () {
            value : 5.414025e-03;
            when : "!A1&A2&B1&B2";
        }
        leakage_power () {
            value : 1.742229e-04;
            when : "A1&!A2&!B1&!B2";
        }
        leakage_power () {
            value : 3.608613e-04;
            when : "A1&!A2&!B1&B2";
        }
        leakage_power () {
            value : 3.138826e-04;
            when : "A1&!A2&B1&!B2";
        }
        leakage_power () {
            value : 5.414025e-03;
            when : "A1&!A2&B1&B2";
        }
        leakage_power () {
            value : 2.513175e-04;
            when : "A1&A2&!B1&!B2";
        }
        leakage_power () {
            value : 2.994400e-03;
            when : "A1&A2&!B1&B2";
        }
        leakage_power () {
            value : 2.994400e-03;
            when : "A1&A2&B1&!B2";
        }
        leakage_power () {
            value : 5.401199e-03;
            when : "A1&A2&B1&B2";
        }
        area : 7.5072000000;
        cell_footprint : "dulab__aoi22";
        cell_leakage_power : 1.884699e-03;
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
            capacitance : 0.0025721083;
            rise_capacitance : 0.0025738111;
            fall_capacitance : 0.0025704056;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0030216060, -0.0030047220, -0.0029971800, -0.0029898180, -0.0029788020, -0.0029612160, -0.0029367540");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0039898980, 0.0040066740, 0.0040114620, 0.0040135140, 0.0040141080, 0.0040135320, 0.0040123440");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("A2") {
            direction : "input";
            capacitance : 0.0024687472;
            rise_capacitance : 0.0024809222;
            fall_capacitance : 0.0024565722;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0034795620, -0.0034670340, -0.0034629120, -0.0034611480, -0.0034605720, -0.0034601760, -0.0034600140");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0034423020, 0.0034474500, 0.0034521300, 0.0034547220, 0.0034563060, 0.0034569360, 0.0034573500");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("B1") {
            direction : "input";
            capacitance : 0.0025743917;
            rise_capacitance : 0.0025748667;
            fall_capacitance : 0.0025739167;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0026123940, -0.0026070480, -0.0026022780, -0.0025948980, -0.0025818660, -0.0025602120, -0.0025294320");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0040783500, 0.0040843080, 0.0040854060, 0.0040857120, 0.0040854600, 0.0040844340, 0.0040830300");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("B2") {
            direction : "input";
            capacitance : 0.0025123028;
            rise_capacitance : 0.0025237389;
            fall_capacitance : 0.0025008667;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0035519040, -0.0035454600, -0.0035438760, -0.0035433180, -0.0035431200, -0.0035431740, -0.0035430840");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0035301060, 0.0035366040, 0.0035388000, 0.0035401500, 0.0035409600, 0.0035412300, 0.0035413920");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "!((A1 & A2) | (B1 & B2))";
            max_capacitance : 0.0576509780;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                related_pin : "A1";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011854700, 0.0028106700, 0.0066639400, 0.0157998000, 0.0374603000, 0.0888161000");
                    values("0.0175771800, 0.0187320186, 0.0214327746, 0.0277560972, 0.0426300840, 0.0777989340, 0.1610109180", \
                        "0.0174349800, 0.0185971986, 0.0213247746, 0.0277008372, 0.0426444840, 0.0778468140, 0.1611117180", \
                        "0.0172249200, 0.0183864186, 0.0211211946, 0.0275332572, 0.0425431440, 0.0778250340, 0.1611369180", \
                        "0.0170357940, 0.0181831986, 0.0208958346, 0.0272951172, 0.0423404640, 0.0777028140, 0.1610955180", \
                        "0.0169392420, 0.0180717786, 0.0207538146, 0.0270994572, 0.0420981840, 0.0774898740, 0.1609911180", \
                        "0.0169487280, 0.0180705186, 0.0207289746, 0.0270267372, 0.0419424840, 0.0772537140, 0.1607769180", \
                        "0.0172834200, 0.0183804786, 0.0209924946, 0.0272148372, 0.0420206040, 0.0771847740, 0.1605789180");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011854700, 0.0028106700, 0.0066639400, 0.0157998000, 0.0374603000, 0.0888161000");
                    values("0.0037959480, 0.0026941806, 0.0000728586, -0.0061454808, -0.0209325780, -0.0559780920, -0.1391004720", \
                        "0.0037351080, 0.0026356806, 0.0000241326, -0.0061827048, -0.0209280600, -0.0559399320, -0.1390988340", \
                        "0.0036117900, 0.0025187346, -0.0000798894, -0.0062683488, -0.0209953260, -0.0559989900, -0.1390883220", \
                        "0.0034296660, 0.0023420286, -0.0002413494, -0.0064010268, -0.0210899340, -0.0560627640, -0.1391457960", \
                        "0.0032731740, 0.0021836106, -0.0004033314, -0.0065555748, -0.0212152140, -0.0561452220, -0.1391948640", \
                        "0.0033905340, 0.0022801446, -0.0003472434, -0.0065609928, -0.0212753160, -0.0562149180, -0.1392440760", \
                        "0.0042730020, 0.0031256226, 0.0004199166, -0.0059411808, -0.0208738980, -0.0560256120, -0.1391746500");
                }
            }
            timing () {
                related_pin : "A1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011854700, 0.0028106700, 0.0066639400, 0.0157998000, 0.0374603000, 0.0888161000");
                    values("0.1236290000, 0.1359120000, 0.1643900000, 0.2303150000, 0.3840850000, 0.7459870000, 1.6023100000", \
                        "0.1282950000, 0.1406630000, 0.1693670000, 0.2357270000, 0.3900640000, 0.7524790000, 1.6084800000", \
                        "0.1401300000, 0.1524840000, 0.1812600000, 0.2479680000, 0.4029780000, 0.7661730000, 1.6230100000", \
                        "0.1677460000, 0.1799740000, 0.2085540000, 0.2751710000, 0.4306010000, 0.7947450000, 1.6527600000", \
                        "0.2279930000, 0.2408030000, 0.2694430000, 0.3356250000, 0.4906670000, 0.8551690000, 1.7142400000", \
                        "0.3369170000, 0.3537560000, 0.3905880000, 0.4679960000, 0.6277780000, 0.9920000000, 1.8515000000", \
                        "0.5194760000, 0.5449390000, 0.5995360000, 0.7085060000, 0.9143430000, 1.3073200000, 2.1677300000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011854700, 0.0028106700, 0.0066639400, 0.0157998000, 0.0374603000, 0.0888161000");
                    values("0.0462797000, 0.0508672000, 0.0613133000, 0.0848586000, 0.1383270000, 0.2621590000, 0.5534360000", \
                        "0.0506305000, 0.0552308000, 0.0657002000, 0.0892943000, 0.1428420000, 0.2667200000, 0.5575540000", \
                        "0.0608734000, 0.0654825000, 0.0759892000, 0.0996436000, 0.1532880000, 0.2773490000, 0.5685200000", \
                        "0.0850878000, 0.0900560000, 0.1007720000, 0.1239220000, 0.1775740000, 0.3017500000, 0.5932470000", \
                        "0.1194910000, 0.1268750000, 0.1427920000, 0.1748290000, 0.2345800000, 0.3583360000, 0.6498430000", \
                        "0.1565960000, 0.1677730000, 0.1919860000, 0.2408460000, 0.3315870000, 0.4881720000, 0.7809320000", \
                        "0.1762090000, 0.1932230000, 0.2302490000, 0.3054610000, 0.4454820000, 0.6856010000, 1.0762000000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011854700, 0.0028106700, 0.0066639400, 0.0157998000, 0.0374603000, 0.0888161000");
                    values("0.1018380000, 0.1177360000, 0.1553980000, 0.2445720000, 0.4556770000, 0.9556180000, 2.1402300000", \
                        "0.1018470000, 0.1177410000, 0.1554010000, 0.2445720000, 0.4556750000, 0.9556200000, 2.1402400000", \
                        "0.1018660000, 0.1177540000, 0.1554060000, 0.2445750000, 0.4556780000, 0.9556170000, 2.1402400000", \
                        "0.1020770000, 0.1178950000, 0.1554650000, 0.2445860000, 0.4556780000, 0.9556210000, 2.1402400000", \
                        "0.1122240000, 0.1265220000, 0.1612510000, 0.2462970000, 0.4556880000, 0.9556180000, 2.1402500000", \
                        "0.1539720000, 0.1684700000, 0.2018110000, 0.2774940000, 0.4685650000, 0.9556920000, 2.1402700000", \
                        "0.2485750000, 0.2624220000, 0.3001490000, 0.3833380000, 0.5637500000, 0.9986510000, 2.1410800000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011854700, 0.0028106700, 0.0066639400, 0.0157998000, 0.0374603000, 0.0888161000");
                    values("0.0517389000, 0.0567793000, 0.0688368000, 0.0977007000, 0.1666320000, 0.3313250000, 0.7231100000", \
                        "0.0510080000, 0.0562310000, 0.0685081000, 0.0975467000, 0.1665910000, 0.3313240000, 0.7231250000", \
                        "0.0507215000, 0.0555901000, 0.0675452000, 0.0971044000, 0.1665270000, 0.3313310000, 0.7231160000", \
                        "0.0619771000, 0.0657959000, 0.0754496000, 0.1004770000, 0.1662770000, 0.3313070000, 0.7231090000", \
                        "0.0922144000, 0.0971811000, 0.1082620000, 0.1319470000, 0.1851680000, 0.3336470000, 0.7231260000", \
                        "0.1472460000, 0.1544310000, 0.1701370000, 0.2024140000, 0.2651450000, 0.3897200000, 0.7320850000", \
                        "0.2424420000, 0.2537290000, 0.2780590000, 0.3268080000, 0.4169030000, 0.5763040000, 0.8726910000");
                }
            }
            internal_power () {
                related_pin : "A2";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011854700, 0.0028106700, 0.0066639400, 0.0157998000, 0.0374603000, 0.0888161000");
                    values("0.0201861000, 0.0213139386, 0.0239725746, 0.0302507172, 0.0450998640, 0.0802651140, 0.1634229180", \
                        "0.0201101400, 0.0212406786, 0.0239137146, 0.0302199372, 0.0451052640, 0.0802798740, 0.1635201180", \
                        "0.0200093400, 0.0211440186, 0.0238249746, 0.0301509972, 0.0450663840, 0.0802852740, 0.1635669180", \
                        "0.0199213200, 0.0210522186, 0.0237286746, 0.0300557772, 0.0449902440, 0.0802433340, 0.1635705180", \
                        "0.0198880200, 0.0210126186, 0.0236768346, 0.0299839572, 0.0449033040, 0.0801702540, 0.1635561180", \
                        "0.0199308600, 0.0210498786, 0.0237014946, 0.0299834172, 0.0448631640, 0.0800942940, 0.1634877180", \
                        "0.0202518000, 0.0213535386, 0.0239725746, 0.0301992372, 0.0449992440, 0.0801340740, 0.1634499180");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011854700, 0.0028106700, 0.0066639400, 0.0157998000, 0.0374603000, 0.0888161000");
                    values("0.0037597140, 0.0026544186, 0.0000277326, -0.0061956648, -0.0209774700, -0.0560237940, -0.1391510880", \
                        "0.0036924840, 0.0025903566, -0.0000249534, -0.0062359308, -0.0209832480, -0.0559976400, -0.1391531940", \
                        "0.0036031320, 0.0025054146, -0.0001029474, -0.0063045468, -0.0210449340, -0.0560575800, -0.1391573700", \
                        "0.0034643160, 0.0023721246, -0.0002231334, -0.0064018908, -0.0211149720, -0.0561070080, -0.1392023880", \
                        "0.0033133860, 0.0022224006, -0.0003684114, -0.0065321208, -0.0212144400, -0.0561709440, -0.1392405480", \
                        "0.0033013620, 0.0022000806, -0.0004101534, -0.0066009708, -0.0212990580, -0.0562421520, -0.1392855660", \
                        "0.0037952100, 0.0026692146, 0.0000075186, -0.0062753148, -0.0211028940, -0.0561620160, -0.1392627600");
                }
            }
            timing () {
                related_pin : "A2";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011854700, 0.0028106700, 0.0066639400, 0.0157998000, 0.0374603000, 0.0888161000");
                    values("0.1460780000, 0.1582730000, 0.1867990000, 0.2534010000, 0.4094400000, 0.7768900000, 1.6460200000", \
                        "0.1513190000, 0.1635670000, 0.1922080000, 0.2589990000, 0.4152520000, 0.7830350000, 1.6520900000", \
                        "0.1641140000, 0.1763900000, 0.2051170000, 0.2721090000, 0.4287050000, 0.7969280000, 1.6666800000", \
                        "0.1924600000, 0.2047130000, 0.2334180000, 0.3004710000, 0.4573490000, 0.8260980000, 1.6966800000", \
                        "0.2537360000, 0.2660000000, 0.2946520000, 0.3615770000, 0.5183900000, 0.8873760000, 1.7585600000", \
                        "0.3707530000, 0.3862660000, 0.4209790000, 0.4959510000, 0.6554730000, 1.0245800000, 1.8960600000", \
                        "0.5709630000, 0.5936540000, 0.6432880000, 0.7454990000, 0.9457980000, 1.3384800000, 2.2112300000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011854700, 0.0028106700, 0.0066639400, 0.0157998000, 0.0374603000, 0.0888161000");
                    values("0.0509792000, 0.0555640000, 0.0660057000, 0.0895463000, 0.1430310000, 0.2668710000, 0.5581410000", \
                        "0.0553480000, 0.0599379000, 0.0704016000, 0.0939848000, 0.1475240000, 0.2713900000, 0.5621660000", \
                        "0.0643618000, 0.0689708000, 0.0794697000, 0.1031190000, 0.1567720000, 0.2808950000, 0.5722660000", \
                        "0.0841529000, 0.0890465000, 0.0999328000, 0.1236350000, 0.1774690000, 0.3017870000, 0.5934840000", \
                        "0.1166300000, 0.1230390000, 0.1369950000, 0.1658980000, 0.2244100000, 0.3495510000, 0.6417150000", \
                        "0.1559500000, 0.1657000000, 0.1867510000, 0.2292060000, 0.3087410000, 0.4551730000, 0.7519080000", \
                        "0.1819330000, 0.1972230000, 0.2303960000, 0.2973320000, 0.4207810000, 0.6317180000, 0.9917390000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011854700, 0.0028106700, 0.0066639400, 0.0157998000, 0.0374603000, 0.0888161000");
                    values("0.1218380000, 0.1381480000, 0.1766500000, 0.2675220000, 0.4822670000, 0.9904800000, 2.1941800000", \
                        "0.1218410000, 0.1381510000, 0.1766530000, 0.2675250000, 0.4822680000, 0.9904860000, 2.1941800000", \
                        "0.1218520000, 0.1381540000, 0.1766550000, 0.2675260000, 0.4822700000, 0.9904860000, 2.1941800000", \
                        "0.1219250000, 0.1382090000, 0.1766800000, 0.2675370000, 0.4822790000, 0.9904890000, 2.1941700000", \
                        "0.1288120000, 0.1440100000, 0.1804280000, 0.2683490000, 0.4822950000, 0.9904740000, 2.1941800000", \
                        "0.1673810000, 0.1822140000, 0.2163760000, 0.2949800000, 0.4928170000, 0.9905030000, 2.1941600000", \
                        "0.2568930000, 0.2742040000, 0.3128780000, 0.3971030000, 0.5814830000, 1.0294200000, 2.1946600000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011854700, 0.0028106700, 0.0066639400, 0.0157998000, 0.0374603000, 0.0888161000");
                    values("0.0513497000, 0.0564429000, 0.0686060000, 0.0975772000, 0.1665960000, 0.3313280000, 0.7231180000", \
                        "0.0510473000, 0.0561890000, 0.0684246000, 0.0974852000, 0.1665750000, 0.3313280000, 0.7230960000", \
                        "0.0509854000, 0.0559808000, 0.0680320000, 0.0972479000, 0.1665380000, 0.3313210000, 0.7231240000", \
                        "0.0571042000, 0.0613976000, 0.0721693000, 0.0992129000, 0.1665850000, 0.3313120000, 0.7231070000", \
                        "0.0787370000, 0.0832750000, 0.0938574000, 0.1183520000, 0.1775550000, 0.3332460000, 0.7231420000", \
                        "0.1237430000, 0.1295310000, 0.1425820000, 0.1708590000, 0.2310820000, 0.3672900000, 0.7297200000", \
                        "0.2075430000, 0.2160630000, 0.2347670000, 0.2737220000, 0.3496940000, 0.4975280000, 0.8171650000");
                }
            }
            internal_power () {
                related_pin : "B1";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011854700, 0.0028106700, 0.0066639400, 0.0157998000, 0.0374603000, 0.0888161000");
                    values("0.0140335200, 0.0151942986, 0.0179042346, 0.0242297172, 0.0390898440, 0.0742275540, 0.1574001180", \
                        "0.0138210120, 0.0149927706, 0.0177335946, 0.0241177572, 0.0390462840, 0.0742023540, 0.1573317180", \
                        "0.0135417420, 0.0147117726, 0.0174621546, 0.0238916772, 0.0389031840, 0.0741508740, 0.1573731180", \
                        "0.0133161480, 0.0144648126, 0.0171824346, 0.0235930572, 0.0386490240, 0.0740003940, 0.1573515180", \
                        "0.0132812640, 0.0144023346, 0.0170654346, 0.0233882172, 0.0383702040, 0.0737478540, 0.1572129180", \
                        "0.0135970380, 0.0146903706, 0.0172942146, 0.0235046772, 0.0383156640, 0.0735390540, 0.1570005180", \
                        "0.0146933820, 0.0157455306, 0.0182665746, 0.0243263772, 0.0388916640, 0.0737829540, 0.1569519180");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011854700, 0.0028106700, 0.0066639400, 0.0157998000, 0.0374603000, 0.0888161000");
                    values("-0.0003530646, -0.0014271048, -0.0040173120, -0.0102212118, -0.0249943662, -0.0600548004, -0.1431824562", \
                        "-0.0004471974, -0.0014974938, -0.0040460670, -0.0102049092, -0.0249466068, -0.0600044184, -0.1431960300", \
                        "-0.0006219504, -0.0016538634, -0.0041591286, -0.0102534354, -0.0249355422, -0.0599541282, -0.1431156276", \
                        "-0.0008476567, -0.0018838066, -0.0043752672, -0.0104144382, -0.0250144128, -0.0599675256, -0.1430884602", \
                        "-0.0009896701, -0.0020596619, -0.0045970409, -0.0106533576, -0.0251995950, -0.0600669810, -0.1431244584", \
                        "-0.0007666290, -0.0018924345, -0.0045343764, -0.0107334819, -0.0253737900, -0.0602215542, -0.1432120932", \
                        "0.0003547638, -0.0008499978, -0.0036483408, -0.0101106648, -0.0250843176, -0.0601799256, -0.1432456272");
                }
            }
            timing () {
                related_pin : "B1";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011854700, 0.0028106700, 0.0066639400, 0.0157998000, 0.0374603000, 0.0888161000");
                    values("0.0908032000, 0.1030320000, 0.1313770000, 0.1969960000, 0.3502220000, 0.7113660000, 1.5667500000", \
                        "0.0942854000, 0.1066310000, 0.1352700000, 0.2014390000, 0.3553250000, 0.7169810000, 1.5719000000", \
                        "0.1044250000, 0.1167390000, 0.1454580000, 0.2120560000, 0.3667510000, 0.7292870000, 1.5850500000", \
                        "0.1319240000, 0.1439540000, 0.1723010000, 0.2386760000, 0.3937780000, 0.7572970000, 1.6142100000", \
                        "0.1979310000, 0.2113560000, 0.2398730000, 0.3047290000, 0.4589570000, 0.8226360000, 1.6806000000", \
                        "0.3080650000, 0.3283940000, 0.3716240000, 0.4566300000, 0.6152860000, 0.9769660000, 1.8345500000", \
                        "0.4878520000, 0.5181690000, 0.5832310000, 0.7121660000, 0.9450490000, 1.3411000000, 2.1945000000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011854700, 0.0028106700, 0.0066639400, 0.0157998000, 0.0374603000, 0.0888161000");
                    values("0.0280075000, 0.0321578000, 0.0417829000, 0.0641770000, 0.1166730000, 0.2406980000, 0.5347740000", \
                        "0.0324333000, 0.0366480000, 0.0463932000, 0.0689420000, 0.1216230000, 0.2457230000, 0.5393120000", \
                        "0.0429667000, 0.0471623000, 0.0568781000, 0.0795574000, 0.1324530000, 0.2568340000, 0.5508070000", \
                        "0.0584333000, 0.0650777000, 0.0786436000, 0.1040570000, 0.1569290000, 0.2815100000, 0.5758830000", \
                        "0.0745960000, 0.0849142000, 0.1059900000, 0.1452660000, 0.2127910000, 0.3381780000, 0.6326100000", \
                        "0.0826237000, 0.0985628000, 0.1312580000, 0.1923400000, 0.2967030000, 0.4654170000, 0.7637310000", \
                        "0.0576452000, 0.0821059000, 0.1323580000, 0.2267740000, 0.3889390000, 0.6494590000, 1.0563200000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011854700, 0.0028106700, 0.0066639400, 0.0157998000, 0.0374603000, 0.0888161000");
                    values("0.0980765000, 0.1141960000, 0.1521770000, 0.2416610000, 0.4530300000, 0.9533650000, 2.1387900000", \
                        "0.0979446000, 0.1141110000, 0.1521490000, 0.2416590000, 0.4530320000, 0.9533640000, 2.1387900000", \
                        "0.0974382000, 0.1137790000, 0.1520220000, 0.2416490000, 0.4530340000, 0.9533690000, 2.1387900000", \
                        "0.0970237000, 0.1126100000, 0.1506930000, 0.2415060000, 0.4530360000, 0.9533710000, 2.1387900000", \
                        "0.1200340000, 0.1326130000, 0.1639330000, 0.2443590000, 0.4529110000, 0.9533660000, 2.1387900000", \
                        "0.1769800000, 0.1937520000, 0.2293830000, 0.3002040000, 0.4743520000, 0.9532140000, 2.1388100000", \
                        "0.2722520000, 0.2969470000, 0.3483190000, 0.4469580000, 0.6263660000, 1.0207200000, 2.1386800000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011854700, 0.0028106700, 0.0066639400, 0.0157998000, 0.0374603000, 0.0888161000");
                    values("0.0343252000, 0.0396896000, 0.0524104000, 0.0824510000, 0.1533000000, 0.3208990000, 0.7181080000", \
                        "0.0341317000, 0.0395673000, 0.0523496000, 0.0824352000, 0.1532980000, 0.3208940000, 0.7181200000", \
                        "0.0370315000, 0.0415242000, 0.0529519000, 0.0822451000, 0.1532770000, 0.3209040000, 0.7181200000", \
                        "0.0525573000, 0.0566659000, 0.0654828000, 0.0889974000, 0.1537820000, 0.3209090000, 0.7181040000", \
                        "0.0833139000, 0.0884221000, 0.0998508000, 0.1243520000, 0.1768410000, 0.3242900000, 0.7181360000", \
                        "0.1387550000, 0.1460800000, 0.1622200000, 0.1953330000, 0.2593050000, 0.3845820000, 0.7280710000", \
                        "0.2355870000, 0.2465680000, 0.2708120000, 0.3201670000, 0.4115420000, 0.5729000000, 0.8722240000");
                }
            }
            internal_power () {
                related_pin : "B2";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011854700, 0.0028106700, 0.0066639400, 0.0157998000, 0.0374603000, 0.0888161000");
                    values("0.0171414900, 0.0182712186, 0.0209347146, 0.0272146572, 0.0420614640, 0.0771968340, 0.1603395180", \
                        "0.0170112060, 0.0181462986, 0.0208247346, 0.0271322172, 0.0420051240, 0.0771404940, 0.1602711180", \
                        "0.0168456960, 0.0179853786, 0.0206751546, 0.0270099972, 0.0419243040, 0.0771118740, 0.1603125180", \
                        "0.0166992120, 0.0178323786, 0.0205142346, 0.0268506972, 0.0417945240, 0.0770391540, 0.1603287180", \
                        "0.0166896180, 0.0178075386, 0.0204604146, 0.0267531372, 0.0416618640, 0.0769221540, 0.1602783180", \
                        "0.0169995240, 0.0180966186, 0.0207050346, 0.0269158572, 0.0417079440, 0.0768640140, 0.1602045180", \
                        "0.0180651600, 0.0191298186, 0.0216703746, 0.0277519572, 0.0423298440, 0.0772087140, 0.1603143180");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011854700, 0.0028106700, 0.0066639400, 0.0157998000, 0.0374603000, 0.0888161000");
                    values("-0.0003221010, -0.0014083128, -0.0040127202, -0.0102287862, -0.0250085610, -0.0600726726, -0.1431946026", \
                        "-0.0003964374, -0.0014591412, -0.0040250664, -0.0102006936, -0.0249514488, -0.0600109452, -0.1431994518", \
                        "-0.0005500062, -0.0015903198, -0.0041130216, -0.0102311874, -0.0249321276, -0.0599616756, -0.1431276408", \
                        "-0.0007979210, -0.0018321842, -0.0043253766, -0.0103783572, -0.0249993846, -0.0599690160, -0.1430986338", \
                        "-0.0010264338, -0.0020826697, -0.0046008850, -0.0106418129, -0.0251873064, -0.0600664158, -0.1431336024", \
                        "-0.0010319220, -0.0021269682, -0.0047157932, -0.0108470165, -0.0254298060, -0.0602487918, -0.1432324332", \
                        "-0.0003801348, -0.0015375060, -0.0042470406, -0.0105702210, -0.0253822842, -0.0603447192, -0.1433326878");
                }
            }
            timing () {
                related_pin : "B2";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011854700, 0.0028106700, 0.0066639400, 0.0157998000, 0.0374603000, 0.0888161000");
                    values("0.1166480000, 0.1288530000, 0.1573600000, 0.2238340000, 0.3795780000, 0.7464950000, 1.6149900000", \
                        "0.1208590000, 0.1331370000, 0.1617960000, 0.2285280000, 0.3845410000, 0.7517820000, 1.6200500000", \
                        "0.1320000000, 0.1443110000, 0.1730870000, 0.2400920000, 0.3965390000, 0.7642950000, 1.6332500000", \
                        "0.1600030000, 0.1722420000, 0.2009340000, 0.2679540000, 0.4246960000, 0.7930200000, 1.6627600000", \
                        "0.2286700000, 0.2404250000, 0.2683430000, 0.3348280000, 0.4911480000, 0.8595850000, 1.7299300000", \
                        "0.3562010000, 0.3739710000, 0.4126840000, 0.4913970000, 0.6481690000, 1.0152100000, 1.8851600000", \
                        "0.5619280000, 0.5886180000, 0.6469980000, 0.7660950000, 0.9884720000, 1.3800000000, 2.2464300000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011854700, 0.0028106700, 0.0066639400, 0.0157998000, 0.0374603000, 0.0888161000");
                    values("0.0345735000, 0.0387656000, 0.0484345000, 0.0708293000, 0.1233160000, 0.2473680000, 0.5415300000", \
                        "0.0391497000, 0.0434154000, 0.0531979000, 0.0757382000, 0.1283690000, 0.2524260000, 0.5458980000", \
                        "0.0482496000, 0.0526046000, 0.0625754000, 0.0853366000, 0.1382060000, 0.2626200000, 0.5567700000", \
                        "0.0634232000, 0.0690187000, 0.0809600000, 0.1056050000, 0.1589310000, 0.2836630000, 0.5782280000", \
                        "0.0824213000, 0.0909093000, 0.1083980000, 0.1417830000, 0.2041040000, 0.3309290000, 0.6260780000", \
                        "0.0957509000, 0.1093860000, 0.1373300000, 0.1895770000, 0.2794620000, 0.4334550000, 0.7351340000", \
                        "0.0775286000, 0.0996889000, 0.1451830000, 0.2295210000, 0.3720640000, 0.5993440000, 0.9706410000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011854700, 0.0028106700, 0.0066639400, 0.0157998000, 0.0374603000, 0.0888161000");
                    values("0.1217260000, 0.1380720000, 0.1766220000, 0.2675270000, 0.4823020000, 0.9904920000, 2.1941800000", \
                        "0.1216870000, 0.1380490000, 0.1766140000, 0.2675280000, 0.4823000000, 0.9904900000, 2.1941700000", \
                        "0.1215200000, 0.1379420000, 0.1765780000, 0.2675220000, 0.4823010000, 0.9904920000, 2.1941800000", \
                        "0.1197060000, 0.1363860000, 0.1760430000, 0.2674820000, 0.4822980000, 0.9904930000, 2.1941700000", \
                        "0.1347800000, 0.1487550000, 0.1828510000, 0.2680020000, 0.4822470000, 0.9904980000, 2.1941700000", \
                        "0.1934550000, 0.2094250000, 0.2440480000, 0.3153880000, 0.4985030000, 0.9904490000, 2.1941600000", \
                        "0.2954390000, 0.3185640000, 0.3675520000, 0.4636050000, 0.6420110000, 1.0503000000, 2.1941300000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0011854700, 0.0028106700, 0.0066639400, 0.0157998000, 0.0374603000, 0.0888161000");
                    values("0.0351419000, 0.0403737000, 0.0528592000, 0.0826142000, 0.1533130000, 0.3208870000, 0.7181220000", \
                        "0.0351198000, 0.0403560000, 0.0528517000, 0.0826157000, 0.1533120000, 0.3208920000, 0.7181140000", \
                        "0.0360990000, 0.0410226000, 0.0530651000, 0.0826446000, 0.1533120000, 0.3209030000, 0.7181070000", \
                        "0.0450176000, 0.0493578000, 0.0595596000, 0.0861052000, 0.1538400000, 0.3209050000, 0.7181220000", \
                        "0.0682096000, 0.0728144000, 0.0835282000, 0.1082490000, 0.1669710000, 0.3234090000, 0.7181250000", \
                        "0.1152580000, 0.1210900000, 0.1342550000, 0.1627210000, 0.2231130000, 0.3596890000, 0.7252650000", \
                        "0.2038850000, 0.2117130000, 0.2295780000, 0.2678620000, 0.3435160000, 0.4916490000, 0.8140990000");
                }
            }
        }
    }
}
