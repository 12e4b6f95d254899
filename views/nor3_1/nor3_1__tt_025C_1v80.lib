/* nor3_1 at tt_025C_1v80: written by tcl/char.tcl from ngspice runs on nor3_1.rc.spice (nor3_1); do not edit. */
library ("dulab_nor3_1__tt_025C_1v80") {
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
    cell ("nor3_1") {
        leakage_power () {
            value : 6.140340e-04;
            when : "!A&!B&!C";
        }
        leakage_power () {
            value : 2.708228e-03;
            when : "!A&!B&C";
        }
        leakage_power () {
            value : 1.261285e-04;
            when : "!A&B&!C";
        }
        leakage_power () {
            value : 2.701277e-03;
            when : "!A&B&C";
        }
        leakage_power () {
            value : 1.003729e-04;
            when : "A&!B&!C";
        }
        leakage_power () {
            value : 2.701549e-03;
            when : "A&!B&C";
        }
        leakage_power () {
            value : 1.223685e-04;
            when : "A&B&!C";
        }
        leakage_power () {
            value : 2.700970e-03;
            when : "A&B&C";
        }
        area : 6.2560000000;
        cell_footprint : "dulab__nor3";
        cell_leakage_power : 1.471866e-03;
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
            capacitance : 0.0025279667;
            rise_capacitance : 0.0025284389;
            fall_capacitance : 0.0025274944;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0030773160, -0.0031083840, -0.0031698360, -0.0032448780, -0.0033091200, -0.0033542100, -0.0033862140");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0030222180, 0.0030878460, 0.0031602060, 0.0032398560, 0.0033063660, 0.0033521580, 0.0033847380");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0025589639;
            rise_capacitance : 0.0025590056;
            fall_capacitance : 0.0025589222;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0030551580, -0.0031737780, -0.0032771160, -0.0033285780, -0.0033558480, -0.0033722100, -0.0033832620");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0032172840, 0.0032367780, 0.0032807880, 0.0033265800, 0.0033546420, 0.0033707880, 0.0033818040");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("C") {
            direction : "input";
            capacitance : 0.0025559250;
            rise_capacitance : 0.0025557889;
            fall_capacitance : 0.0025560611;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("-0.0014464836, -0.0014504922, -0.0014525478, -0.0014534082, -0.0014537394, -0.0014538402, -0.0014538168");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0014607918, 0.0014577552, 0.0014557212, 0.0014551038, 0.0014549742, 0.0014548014, 0.0014548698");
                }
            }
            max_transition : 1.5000000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "!(A | B | C)";
            max_capacitance : 0.0415621410;
            max_transition : 1.5000000000;
            power_down_function : "(!VPWR + VGND)";
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            internal_power () {
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0171617220, 0.0181489248, 0.0202720626, 0.0248010966, 0.0345414960, 0.0555767820, 0.1010007000", \
                        "0.0169906140, 0.0179750448, 0.0201034026, 0.0246641166, 0.0344550960, 0.0555307020, 0.1010205000", \
                        "0.0168407460, 0.0178207848, 0.0199399626, 0.0245103966, 0.0343377360, 0.0554909220, 0.1010907000", \
                        "0.0167419620, 0.0177106248, 0.0198091026, 0.0243514566, 0.0341611560, 0.0553386420, 0.1010151000", \
                        "0.0167000940, 0.0176607648, 0.0197434026, 0.0242569566, 0.0340254360, 0.0551723220, 0.1009035000", \
                        "0.0167026320, 0.0176587848, 0.0197313426, 0.0242232966, 0.0339584760, 0.0550569420, 0.1007739000", \
                        "0.0169457940, 0.0178830648, 0.0199239426, 0.0243701766, 0.0340464960, 0.0550718820, 0.1007181000");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0026883540, 0.0017473248, -0.0002998134, -0.0047471994, -0.0144099000, -0.0353900880, -0.0809245620", \
                        "0.0026011800, 0.0016592148, -0.0003852234, -0.0048272274, -0.0144777420, -0.0354414600, -0.0809903160", \
                        "0.0024853320, 0.0015460668, -0.0004946994, -0.0049308174, -0.0145731240, -0.0355299840, -0.0810582840", \
                        "0.0023477400, 0.0014134248, -0.0006179994, -0.0050408694, -0.0146674440, -0.0356099940, -0.0811256040", \
                        "0.0022355820, 0.0013016448, -0.0007273674, -0.0051409314, -0.0147511800, -0.0356744520, -0.0811749780", \
                        "0.0023569200, 0.0014084748, -0.0006461154, -0.0050951394, -0.0147392280, -0.0356801580, -0.0811844820", \
                        "0.0032355540, 0.0022532688, 0.0001326726, -0.0044315694, -0.0142394940, -0.0353524680, -0.0809879940");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.1499720000, 0.1646240000, 0.1960210000, 0.2631120000, 0.4069660000, 0.7171550000, 1.3884700000", \
                        "0.1538550000, 0.1685530000, 0.2001180000, 0.2676230000, 0.4121050000, 0.7229500000, 1.3946500000", \
                        "0.1648950000, 0.1794810000, 0.2109160000, 0.2784690000, 0.4233920000, 0.7350200000, 1.4076400000", \
                        "0.1901390000, 0.2045760000, 0.2357290000, 0.3028990000, 0.4475970000, 0.7596140000, 1.4331800000", \
                        "0.2437100000, 0.2583950000, 0.2894810000, 0.3562440000, 0.5003440000, 0.8118610000, 1.4856700000", \
                        "0.3399660000, 0.3579680000, 0.3950480000, 0.4696660000, 0.6175870000, 0.9285010000, 1.6016400000", \
                        "0.5071400000, 0.5322890000, 0.5824200000, 0.6782460000, 0.8572560000, 1.1940000000, 1.8682800000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0246027000, 0.0271423000, 0.0324592000, 0.0434083000, 0.0657899000, 0.1120310000, 0.2098280000", \
                        "0.0297752000, 0.0322486000, 0.0374735000, 0.0483291000, 0.0706726000, 0.1169760000, 0.2147430000", \
                        "0.0422835000, 0.0446509000, 0.0494742000, 0.0599369000, 0.0820466000, 0.1283310000, 0.2263010000", \
                        "0.0627805000, 0.0663004000, 0.0732568000, 0.0862187000, 0.1089190000, 0.1547250000, 0.2527050000", \
                        "0.0888609000, 0.0941912000, 0.1047900000, 0.1246240000, 0.1591950000, 0.2157200000, 0.3138340000", \
                        "0.1140360000, 0.1222590000, 0.1387050000, 0.1696080000, 0.2236580000, 0.3117150000, 0.4482350000", \
                        "0.1158760000, 0.1287080000, 0.1543810000, 0.2029740000, 0.2883760000, 0.4276280000, 0.6420050000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.1396130000, 0.1585600000, 0.1997130000, 0.2889170000, 0.4822800000, 0.9015080000, 1.8109000000", \
                        "0.1396310000, 0.1585700000, 0.1997140000, 0.2889180000, 0.4822810000, 0.9015060000, 1.8109000000", \
                        "0.1396520000, 0.1585860000, 0.1997180000, 0.2889240000, 0.4822820000, 0.9015070000, 1.8109000000", \
                        "0.1398420000, 0.1587100000, 0.1997560000, 0.2889340000, 0.4822850000, 0.9015130000, 1.8109000000", \
                        "0.1475060000, 0.1651580000, 0.2040390000, 0.2901750000, 0.4823100000, 0.9015220000, 1.8108900000", \
                        "0.1820100000, 0.1992140000, 0.2362820000, 0.3149880000, 0.4945530000, 0.9023950000, 1.8108800000", \
                        "0.2642240000, 0.2821300000, 0.3202840000, 0.4010690000, 0.5724990000, 0.9472600000, 1.8183700000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0259509000, 0.0289242000, 0.0351981000, 0.0483188000, 0.0759225000, 0.1349430000, 0.2631590000", \
                        "0.0252604000, 0.0281651000, 0.0345503000, 0.0479001000, 0.0756775000, 0.1348410000, 0.2631380000", \
                        "0.0285124000, 0.0308188000, 0.0360446000, 0.0479431000, 0.0751418000, 0.1347150000, 0.2631290000", \
                        "0.0427520000, 0.0451417000, 0.0498925000, 0.0590288000, 0.0808665000, 0.1351080000, 0.2630790000", \
                        "0.0681725000, 0.0717276000, 0.0787338000, 0.0918768000, 0.1151470000, 0.1581130000, 0.2684310000", \
                        "0.1127280000, 0.1182760000, 0.1291580000, 0.1492450000, 0.1839490000, 0.2410940000, 0.3349660000", \
                        "0.1916270000, 0.2006490000, 0.2182340000, 0.2501900000, 0.3042750000, 0.3906150000, 0.5247830000");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0152810640, 0.0162661248, 0.0183867426, 0.0229132566, 0.0326491560, 0.0536918220, 0.0991809000", \
                        "0.0151117920, 0.0160965108, 0.0182216826, 0.0227831166, 0.0325719360, 0.0536596020, 0.0992079000", \
                        "0.0149463180, 0.0159236388, 0.0180386226, 0.0226009566, 0.0324151560, 0.0535451220, 0.0991197000", \
                        "0.0148293000, 0.0157966128, 0.0178926426, 0.0224283366, 0.0322277760, 0.0533892420, 0.0990477000", \
                        "0.0147499020, 0.0157114728, 0.0177945426, 0.0223068366, 0.0320700960, 0.0532060020, 0.0989199000", \
                        "0.0147376440, 0.0156915288, 0.0177607026, 0.0222486966, 0.0319790160, 0.0530704620, 0.0987759000", \
                        "0.0151925940, 0.0161141868, 0.0181277226, 0.0225321966, 0.0321573960, 0.0531338220, 0.0987399000");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0014167080, 0.0004739328, -0.0015756354, -0.0060306354, -0.0156978180, -0.0367028100, -0.0822517740", \
                        "0.0013880880, 0.0004488948, -0.0015931494, -0.0060359454, -0.0156961260, -0.0366848280, -0.0822673260", \
                        "0.0012842100, 0.0003540888, -0.0016738974, -0.0060943734, -0.0157301820, -0.0366962220, -0.0822466620", \
                        "0.0010922220, 0.0001721088, -0.0018351234, -0.0062246934, -0.0158199480, -0.0367488540, -0.0822724020", \
                        "0.0008973558, -0.0000239526, -0.0020292372, -0.0064022274, -0.0159602580, -0.0368406180, -0.0823240440", \
                        "0.0009733986, 0.0000285030, -0.0020170584, -0.0064433214, -0.0160422660, -0.0369226980, -0.0823790160", \
                        "0.0018515340, 0.0008653968, -0.0012607254, -0.0058288194, -0.0156267720, -0.0366997680, -0.0822717900");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.1393820000, 0.1540150000, 0.1853710000, 0.2523720000, 0.3960340000, 0.7059250000, 1.3767800000", \
                        "0.1424810000, 0.1571470000, 0.1886500000, 0.2560430000, 0.4003100000, 0.7108250000, 1.3821300000", \
                        "0.1529300000, 0.1674820000, 0.1988490000, 0.2662710000, 0.4109630000, 0.7222410000, 1.3944100000", \
                        "0.1787150000, 0.1931260000, 0.2242200000, 0.2912580000, 0.4357270000, 0.7473820000, 1.4204600000", \
                        "0.2372060000, 0.2522530000, 0.2835260000, 0.3503200000, 0.4943120000, 0.8055340000, 1.4788500000", \
                        "0.3432180000, 0.3633080000, 0.4036630000, 0.4821110000, 0.6313760000, 0.9425000000, 1.6154500000", \
                        "0.5249020000, 0.5546290000, 0.6134710000, 0.7231450000, 0.9169240000, 1.2599000000, 1.9339000000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0251477000, 0.0274584000, 0.0323052000, 0.0423889000, 0.0634675000, 0.1081970000, 0.2045170000", \
                        "0.0301414000, 0.0324404000, 0.0372818000, 0.0473809000, 0.0685169000, 0.1133610000, 0.2096560000", \
                        "0.0418796000, 0.0442033000, 0.0488347000, 0.0588082000, 0.0799501000, 0.1248820000, 0.2214120000", \
                        "0.0601989000, 0.0637558000, 0.0707615000, 0.0838045000, 0.1064980000, 0.1513180000, 0.2479280000", \
                        "0.0818043000, 0.0873719000, 0.0983969000, 0.1188760000, 0.1542380000, 0.2115230000, 0.3090840000", \
                        "0.0990211000, 0.1078200000, 0.1252980000, 0.1578220000, 0.2139140000, 0.3040050000, 0.4420700000", \
                        "0.0873357000, 0.1012810000, 0.1290700000, 0.1808800000, 0.2703910000, 0.4137890000, 0.6315160000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.1396060000, 0.1585550000, 0.1997100000, 0.2889160000, 0.4822800000, 0.9015080000, 1.8109200000", \
                        "0.1396160000, 0.1585630000, 0.1997090000, 0.2889200000, 0.4822800000, 0.9015060000, 1.8109200000", \
                        "0.1396390000, 0.1585770000, 0.1997140000, 0.2889210000, 0.4822800000, 0.9015080000, 1.8109200000", \
                        "0.1399830000, 0.1587990000, 0.1997900000, 0.2889370000, 0.4822870000, 0.9015140000, 1.8109200000", \
                        "0.1521860000, 0.1691320000, 0.2068070000, 0.2912100000, 0.4823200000, 0.9015260000, 1.8109300000", \
                        "0.2013920000, 0.2179670000, 0.2531880000, 0.3257900000, 0.4983800000, 0.9020520000, 1.8109700000", \
                        "0.3007070000, 0.3205710000, 0.3612290000, 0.4424510000, 0.6047410000, 0.9580850000, 1.8170400000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0230313000, 0.0256837000, 0.0313901000, 0.0437558000, 0.0706906000, 0.1294780000, 0.2574490000", \
                        "0.0224422000, 0.0251996000, 0.0310943000, 0.0436142000, 0.0706585000, 0.1294780000, 0.2574400000", \
                        "0.0254925000, 0.0276879000, 0.0326631000, 0.0440487000, 0.0705226000, 0.1294690000, 0.2574550000", \
                        "0.0389749000, 0.0414507000, 0.0463910000, 0.0557205000, 0.0770188000, 0.1303860000, 0.2574650000", \
                        "0.0636155000, 0.0672919000, 0.0745779000, 0.0881197000, 0.1119810000, 0.1546990000, 0.2635290000", \
                        "0.1076740000, 0.1134720000, 0.1247300000, 0.1453540000, 0.1806390000, 0.2382120000, 0.3319250000", \
                        "0.1865240000, 0.1959060000, 0.2140610000, 0.2467490000, 0.3013780000, 0.3879030000, 0.5219080000");
                }
            }
            internal_power () {
                related_pin : "C";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0133028460, 0.0142956108, 0.0164258226, 0.0209593566, 0.0307019160, 0.0517233420, 0.0971937000", \
                        "0.0130821840, 0.0140772348, 0.0162181026, 0.0207960966, 0.0305951760, 0.0516695220, 0.0971577000", \
                        "0.0128679840, 0.0138539988, 0.0159846426, 0.0205691166, 0.0304095960, 0.0515568420, 0.0971325000", \
                        "0.0127394100, 0.0137083608, 0.0158091426, 0.0203559966, 0.0301781160, 0.0513655020, 0.0970425000", \
                        "0.0127665900, 0.0137169288, 0.0157825026, 0.0202730166, 0.0300227760, 0.0511610220, 0.0968895000", \
                        "0.0131023620, 0.0140311908, 0.0160550226, 0.0204719166, 0.0301125960, 0.0511219620, 0.0967779000", \
                        "0.0141674580, 0.0150624648, 0.0170239626, 0.0213348366, 0.0308102760, 0.0515894220, 0.0969993000");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("-0.0003962790, -0.0013196916, -0.0033432732, -0.0077704074, -0.0174200760, -0.0384031260, -0.0839694240", \
                        "-0.0004410864, -0.0013500954, -0.0033496758, -0.0077447232, -0.0173693178, -0.0383378724, -0.0838990836", \
                        "-0.0005650740, -0.0014590890, -0.0034284618, -0.0077809176, -0.0173569914, -0.0382892076, -0.0838326132", \
                        "-0.0007640815, -0.0016541003, -0.0036069480, -0.0079184610, -0.0174353454, -0.0383087448, -0.0838098990", \
                        "-0.0009455260, -0.0018524264, -0.0038251440, -0.0081382459, -0.0176144094, -0.0384195942, -0.0838584468", \
                        "-0.0008114711, -0.0017609021, -0.0038080753, -0.0082192354, -0.0177680556, -0.0385699212, -0.0839564388", \
                        "0.0002179710, -0.0007962858, -0.0029665386, -0.0075837546, -0.0174050010, -0.0384437412, -0.0839387286");
                }
            }
            timing () {
                related_pin : "C";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.1068600000, 0.1215950000, 0.1530790000, 0.2201400000, 0.3637500000, 0.6734170000, 1.3439200000", \
                        "0.1089140000, 0.1237140000, 0.1554240000, 0.2230240000, 0.3673880000, 0.6777700000, 1.3487200000", \
                        "0.1179790000, 0.1326280000, 0.1641820000, 0.2318590000, 0.3768060000, 0.6881430000, 1.3600800000", \
                        "0.1441140000, 0.1584460000, 0.1895220000, 0.2566240000, 0.4012640000, 0.7130650000, 1.3860700000", \
                        "0.2093480000, 0.2241100000, 0.2536220000, 0.3194310000, 0.4628460000, 0.7737370000, 1.4469000000", \
                        "0.3219900000, 0.3437090000, 0.3866460000, 0.4667310000, 0.6115760000, 0.9199160000, 1.5911100000", \
                        "0.5067200000, 0.5383800000, 0.6014300000, 0.7195010000, 0.9255550000, 1.2668500000, 1.9323500000");
                }
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0214842000, 0.0236483000, 0.0282413000, 0.0379756000, 0.0587316000, 0.1033850000, 0.2001600000", \
                        "0.0264519000, 0.0286348000, 0.0332697000, 0.0430807000, 0.0639433000, 0.1087460000, 0.2055010000", \
                        "0.0371341000, 0.0397471000, 0.0447965000, 0.0545633000, 0.0755012000, 0.1204320000, 0.2174630000", \
                        "0.0514297000, 0.0555563000, 0.0635245000, 0.0778867000, 0.1020460000, 0.1469380000, 0.2440690000", \
                        "0.0661517000, 0.0727500000, 0.0855036000, 0.1084100000, 0.1465160000, 0.2063650000, 0.3052020000", \
                        "0.0718544000, 0.0824001000, 0.1028310000, 0.1395460000, 0.2004540000, 0.2950730000, 0.4368930000", \
                        "0.0411867000, 0.0580822000, 0.0907769000, 0.1495960000, 0.2471230000, 0.3982290000, 0.6223340000");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.1391250000, 0.1582550000, 0.1995990000, 0.2889150000, 0.4823010000, 0.9015510000, 1.8109700000", \
                        "0.1389020000, 0.1581150000, 0.1995510000, 0.2889110000, 0.4823010000, 0.9015490000, 1.8109700000", \
                        "0.1382070000, 0.1576610000, 0.1993710000, 0.2888910000, 0.4823020000, 0.9015520000, 1.8109700000", \
                        "0.1362240000, 0.1552200000, 0.1977800000, 0.2886920000, 0.4823040000, 0.9015550000, 1.8109700000", \
                        "0.1553030000, 0.1710930000, 0.2068410000, 0.2895520000, 0.4819890000, 0.9015600000, 1.8109700000", \
                        "0.2134660000, 0.2319240000, 0.2693120000, 0.3392760000, 0.5022810000, 0.9011220000, 1.8109900000", \
                        "0.3124030000, 0.3374460000, 0.3869950000, 0.4797720000, 0.6469420000, 0.9792740000, 1.8162400000");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0178349000, 0.0205551000, 0.0264644000, 0.0392185000, 0.0668425000, 0.1267210000, 0.2566070000", \
                        "0.0178092000, 0.0204447000, 0.0263854000, 0.0392055000, 0.0668243000, 0.1267210000, 0.2566130000", \
                        "0.0225847000, 0.0245665000, 0.0292420000, 0.0403939000, 0.0667765000, 0.1267140000, 0.2566200000", \
                        "0.0362551000, 0.0388821000, 0.0440674000, 0.0538784000, 0.0746043000, 0.1279780000, 0.2566230000", \
                        "0.0610213000, 0.0648406000, 0.0723180000, 0.0862143000, 0.1105970000, 0.1537760000, 0.2632410000", \
                        "0.1058470000, 0.1117150000, 0.1231410000, 0.1439380000, 0.1794550000, 0.2376790000, 0.3328840000", \
                        "0.1875130000, 0.1967820000, 0.2147320000, 0.2470360000, 0.3013020000, 0.3877910000, 0.5227740000");
                }
            }
        }
    }
}
