/* yokecells__tt_025C_1v80: written by yokechar (char/) from the cells' charjobs (celldef.py charjob: cell.yaml
   and spec/yokecells.yaml). Model section tt, 25 C, 1.8 V. Units: ns, pF, V, mA,
   leakage nW, internal energy pJ (= V * mA * ns). Do not edit: run `make char lib-update`. */
library ("yokecells__tt_025C_1v80") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1.0000000000, "pf");
    default_max_transition : 1.5000000000;
    default_cell_leakage_power : 0.0000000000;
    default_fanout_load : 1.0000000000;
    default_inout_pin_cap : 0.0000000000;
    default_input_pin_cap : 0.0000000000;
    default_output_pin_cap : 0.0000000000;
    default_leakage_power_density : 0.0000000000;
    nom_process : 1.0000000000;
    nom_temperature : 25.0000000000;
    nom_voltage : 1.8000000000;
    operating_conditions ("tt_025C_1v80") {
        process : 1.0000000000;
        temperature : 25.0000000000;
        voltage : 1.8000000000;
        tree_type : "balanced_tree";
    }
    default_operating_conditions : "tt_025C_1v80";
    voltage_map ("VGND", 0.0000000000);
    voltage_map ("VNB", 0.0000000000);
    voltage_map ("VPB", 1.8000000000);
    voltage_map ("VPWR", 1.8000000000);
    input_threshold_pct_rise : 50.0000000000;
    input_threshold_pct_fall : 50.0000000000;
    output_threshold_pct_rise : 50.0000000000;
    output_threshold_pct_fall : 50.0000000000;
    slew_lower_threshold_pct_rise : 20.0000000000;
    slew_lower_threshold_pct_fall : 20.0000000000;
    slew_upper_threshold_pct_rise : 80.0000000000;
    slew_upper_threshold_pct_fall : 80.0000000000;
    slew_derate_from_library : 1.0000000000;
    lu_table_template ("delay_template_7x7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
        index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
    }
    power_lut_template ("energy_template_7x7") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
        index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
    }
    power_lut_template ("input_energy_template_7") {
        variable_1 : "input_transition_time";
        index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
    }
    cell ("yokecells__c2_1") {
        /* netlist: build/cells/yokecells__c2_1/pex/yokecells__c2_1.pex.spice */
        area : 8.7584000000;
        cell_leakage_power : 0.0036471337;
        leakage_power () {
            value : 0.0027199662;
            when : "!A&!B&!Q";
        }
        leakage_power () {
            value : 0.0028158873;
            when : "A&!B&!Q";
        }
        leakage_power () {
            value : 0.0028081170;
            when : "!A&B&!Q";
        }
        leakage_power () {
            value : 0.0053087737;
            when : "A&B&Q";
        }
        leakage_power () {
            value : 0.0053230298;
            when : "!A&B&Q";
        }
        leakage_power () {
            value : 0.0029070281;
            when : "A&!B&Q";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.0027787556;
            rise_capacitance : 0.0027878889;
            fall_capacitance : 0.0027696222;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0031176583;
            rise_capacitance : 0.0031071778;
            fall_capacitance : 0.0031281389;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("IQ") {
            direction : "internal";
            internal_node : "IQ";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Q") {
            direction : "output";
            state_function : "IQ";
            max_capacitance : 0.0521950000;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0107491140, 0.0108431676, 0.0110248452, 0.0113376132, 0.0117668520, 0.0121883040, 0.0124974000", \
                           "0.0106088760, 0.0107022816, 0.0108833652, 0.0111950532, 0.0116259120, 0.0120513240, 0.0123624000", \
                           "0.0104813640, 0.0105737436, 0.0107498052, 0.0110515932, 0.0114725520, 0.0119037240, 0.0122274000", \
                           "0.0103174740, 0.0103994676, 0.0105550452, 0.0108226332, 0.0112137120, 0.0116594640, 0.0120330000", \
                           "0.0100581660, 0.0101239236, 0.0102505392, 0.0104723532, 0.0108171720, 0.0112647240, 0.0117126000", \
                           "0.0099047160, 0.0099520956, 0.0100451412, 0.0102162132, 0.0104971320, 0.0108996840, 0.0113724000", \
                           "0.0101692260, 0.0101972016, 0.0102560472, 0.0103728132, 0.0105824520, 0.0109110240, 0.0113490000");
                }
                fall_power ("energy_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0211177800, 0.0211942800, 0.0213440400, 0.0216214200, 0.0220237200, 0.0224348400, 0.0227428200", \
                           "0.0210186000, 0.0210927600, 0.0212445000, 0.0215227800, 0.0219247200, 0.0223369200, 0.0226467000", \
                           "0.0209197800, 0.0209930400, 0.0211446000, 0.0214207200, 0.0218230200, 0.0222361200, 0.0225473400", \
                           "0.0208170000, 0.0208886400, 0.0210373200, 0.0213082200, 0.0217031400, 0.0221149800, 0.0224332200", \
                           "0.0207203400, 0.0207880200, 0.0209224800, 0.0211714200, 0.0215429400, 0.0219576600, 0.0223009200", \
                           "0.0205903800, 0.0206409600, 0.0207464400, 0.0209494800, 0.0212819400, 0.0217024200, 0.0221045400", \
                           "0.0208296000, 0.0208531800, 0.0209122200, 0.0210474000, 0.0213024600, 0.0216810000, 0.0221139000");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("energy_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0112609980, 0.0113558616, 0.0115387452, 0.0118500732, 0.0122451120, 0.0125490240, 0.0126936000", \
                           "0.0112058820, 0.0113005656, 0.0114820452, 0.0117946332, 0.0122024520, 0.0125290440, 0.0126792000", \
                           "0.0110736000, 0.0111658536, 0.0113409252, 0.0116369532, 0.0120355920, 0.0123956640, 0.0125802000", \
                           "0.0107671500, 0.0108405576, 0.0109793052, 0.0112173732, 0.0115702920, 0.0119760840, 0.0122778000", \
                           "0.0102257460, 0.0102825756, 0.0103917852, 0.0105891732, 0.0109026720, 0.0113252040, 0.0117540000", \
                           "0.0099120420, 0.0099506916, 0.0100292472, 0.0101766132, 0.0104278320, 0.0108012240, 0.0112554000", \
                           "0.0102287340, 0.0102490596, 0.0102941352, 0.0103890132, 0.0105691320, 0.0108669240, 0.0112824000");
                }
                fall_power ("energy_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0222523200, 0.0223286400, 0.0224872200, 0.0227683800, 0.0231352200, 0.0234261000, 0.0235688400", \
                           "0.0220266000, 0.0221072400, 0.0222651000, 0.0225489600, 0.0229206600, 0.0232203600, 0.0233661600", \
                           "0.0217204200, 0.0217953000, 0.0219510000, 0.0222292800, 0.0226040400, 0.0229113000, 0.0230623200", \
                           "0.0214016400, 0.0214731000, 0.0216196200, 0.0218820600, 0.0222436800, 0.0225622800, 0.0227262600", \
                           "0.0211807800, 0.0212428800, 0.0213674400, 0.0215901000, 0.0219135600, 0.0222510600, 0.0224740800", \
                           "0.0210353400, 0.0210751200, 0.0211629600, 0.0213355800, 0.0216239400, 0.0219972600, 0.0223344000", \
                           "0.0214995600, 0.0215076600, 0.0215406000, 0.0216379800, 0.0218480400, 0.0221855400, 0.0225736200");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.1207880000, 0.1263751000, 0.1378701000, 0.1612472000, 0.2091742000, 0.3096742000, 0.5245054000", \
                           "0.1249796000, 0.1305621000, 0.1420543000, 0.1654279000, 0.2133519000, 0.3138531000, 0.5286640000", \
                           "0.1338499000, 0.1394256000, 0.1508997000, 0.1742302000, 0.2221146000, 0.3226378000, 0.5374972000", \
                           "0.1536187000, 0.1591533000, 0.1705462000, 0.1937398000, 0.2415012000, 0.3420828000, 0.5571517000", \
                           "0.1919590000, 0.1975801000, 0.2090763000, 0.2323292000, 0.2800298000, 0.3805771000, 0.5959258000", \
                           "0.2473946000, 0.2533230000, 0.2652723000, 0.2889829000, 0.3368408000, 0.4373422000, 0.6528119000", \
                           "0.3060534000, 0.3129295000, 0.3262869000, 0.3515189000, 0.4002423000, 0.5005149000, 0.7155962000");
                }
                rise_transition ("delay_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0447426300, 0.0506328600, 0.0634804300, 0.0918724600, 0.1549719000, 0.2941877000, 0.5979018000", \
                           "0.0447470300, 0.0506182200, 0.0634763000, 0.0918595900, 0.1549521000, 0.2941572000, 0.5978505000", \
                           "0.0447459200, 0.0506201300, 0.0634819600, 0.0918641400, 0.1549526000, 0.2941521000, 0.5978401000", \
                           "0.0448128500, 0.0506910500, 0.0635439800, 0.0919163300, 0.1549766000, 0.2941507000, 0.5978365000", \
                           "0.0466499300, 0.0524027400, 0.0650483400, 0.0929894800, 0.1554945000, 0.2942473000, 0.5978461000", \
                           "0.0515339800, 0.0570096700, 0.0690590400, 0.0960415500, 0.1573267000, 0.2951680000, 0.5982315000", \
                           "0.0638562700, 0.0687916000, 0.0795779200, 0.1041282000, 0.1620646000, 0.2969812000, 0.5989944000");
                }
                cell_fall ("delay_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.2427061000, 0.2478314000, 0.2577243000, 0.2756982000, 0.3068571000, 0.3608259000, 0.4601079000", \
                           "0.2475787000, 0.2527051000, 0.2626009000, 0.2805819000, 0.3117506000, 0.3657282000, 0.4650139000", \
                           "0.2590874000, 0.2642050000, 0.2740878000, 0.2920558000, 0.3232187000, 0.3771995000, 0.4764911000", \
                           "0.2844507000, 0.2895622000, 0.2994303000, 0.3173696000, 0.3485019000, 0.4024748000, 0.5017763000", \
                           "0.3424552000, 0.3475507000, 0.3573869000, 0.3752758000, 0.4063758000, 0.4603784000, 0.5597447000", \
                           "0.4667640000, 0.4721258000, 0.4824368000, 0.5010649000, 0.5331396000, 0.5881264000, 0.6881049000", \
                           "0.6893214000, 0.6955417000, 0.7074583000, 0.7287824000, 0.7648011000, 0.8246653000, 0.9291310000");
                }
                fall_transition ("delay_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0493282900, 0.0522722600, 0.0583188200, 0.0705574600, 0.0952414800, 0.1462570000, 0.2572834000", \
                           "0.0493311200, 0.0522732500, 0.0583168500, 0.0705559500, 0.0952379900, 0.1462506000, 0.2572756000", \
                           "0.0493276100, 0.0522647700, 0.0583234200, 0.0705571700, 0.0952373000, 0.1462519000, 0.2572736000", \
                           "0.0493347900, 0.0522763400, 0.0583264800, 0.0705732600, 0.0952560900, 0.1462668000, 0.2572773000", \
                           "0.0493592200, 0.0523097200, 0.0583866000, 0.0706568300, 0.0953475700, 0.1463211000, 0.2572939000", \
                           "0.0539710800, 0.0568673900, 0.0628210300, 0.0748084300, 0.0988713200, 0.1487004000, 0.2583907000", \
                           "0.0679409800, 0.0709804100, 0.0771557400, 0.0893607700, 0.1133546000, 0.1620945000, 0.2684292000");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.1228096000, 0.1284049000, 0.1399140000, 0.1632959000, 0.2110917000, 0.3111139000, 0.5252633000", \
                           "0.1274330000, 0.1330207000, 0.1445186000, 0.1678979000, 0.2157343000, 0.3158320000, 0.5299724000", \
                           "0.1378000000, 0.1433746000, 0.1548437000, 0.1781488000, 0.2259413000, 0.3261668000, 0.5404356000", \
                           "0.1615788000, 0.1670767000, 0.1783998000, 0.2014707000, 0.2490688000, 0.3494747000, 0.5642317000", \
                           "0.2067224000, 0.2122810000, 0.2236790000, 0.2469299000, 0.2945147000, 0.3949342000, 0.6101785000", \
                           "0.2663523000, 0.2721763000, 0.2839141000, 0.3072823000, 0.3547897000, 0.4551456000, 0.6707228000", \
                           "0.3255156000, 0.3324952000, 0.3458735000, 0.3707243000, 0.4186353000, 0.5182442000, 0.7330926000");
                }
                rise_transition ("delay_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0447500400, 0.0506422300, 0.0634902400, 0.0918868900, 0.1549995000, 0.2942233000, 0.5979438000", \
                           "0.0447512000, 0.0506238700, 0.0634827500, 0.0918704800, 0.1549706000, 0.2941819000, 0.5978839000", \
                           "0.0447399700, 0.0506202700, 0.0634849900, 0.0918695600, 0.1549612000, 0.2941621000, 0.5978508000", \
                           "0.0448311400, 0.0507181200, 0.0635735800, 0.0919524800, 0.1549954000, 0.2941544000, 0.5978377000", \
                           "0.0466540300, 0.0524911200, 0.0652052900, 0.0931699300, 0.1556680000, 0.2942475000, 0.5978320000", \
                           "0.0526056800, 0.0578172400, 0.0694752600, 0.0960662000, 0.1571690000, 0.2952519000, 0.5985141000", \
                           "0.0676459200, 0.0722418700, 0.0822586200, 0.1055064000, 0.1622150000, 0.2967875000, 0.5988999000");
                }
                cell_fall ("delay_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.2488523000, 0.2540776000, 0.2641246000, 0.2822725000, 0.3135041000, 0.3673601000, 0.4664749000", \
                           "0.2512453000, 0.2564532000, 0.2664873000, 0.2846480000, 0.3159246000, 0.3698239000, 0.4689511000", \
                           "0.2592838000, 0.2644352000, 0.2743845000, 0.2924574000, 0.3236933000, 0.3776056000, 0.4767473000", \
                           "0.2836159000, 0.2887280000, 0.2985964000, 0.3165328000, 0.3476356000, 0.4015040000, 0.5006450000", \
                           "0.3484457000, 0.3535256000, 0.3633266000, 0.3811434000, 0.4121334000, 0.4660088000, 0.5652241000", \
                           "0.4975620000, 0.5029135000, 0.5131603000, 0.5316150000, 0.5634895000, 0.6181474000, 0.7179256000", \
                           "0.7488959000, 0.7555814000, 0.7682970000, 0.7906439000, 0.8271347000, 0.8863237000, 0.9898601000");
                }
                fall_transition ("delay_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0493539700, 0.0522946400, 0.0583532000, 0.0705971200, 0.0953316000, 0.1464355000, 0.2574694000", \
                           "0.0493394000, 0.0522796100, 0.0583230600, 0.0705688700, 0.0952987000, 0.1463895000, 0.2574133000", \
                           "0.0493293500, 0.0522646400, 0.0583277600, 0.0705700300, 0.0952922000, 0.1463772000, 0.2573929000", \
                           "0.0493304900, 0.0522676200, 0.0583358900, 0.0705886300, 0.0953130800, 0.1463768000, 0.2573873000", \
                           "0.0493714200, 0.0523303100, 0.0584223800, 0.0707270400, 0.0954582600, 0.1464520000, 0.2574018000", \
                           "0.0552864400, 0.0580191400, 0.0636848700, 0.0753164100, 0.0989726800, 0.1486412000, 0.2583228000", \
                           "0.0769473300, 0.0798847600, 0.0856870300, 0.0966356400, 0.1178531000, 0.1635262000, 0.2687199000");
                }
            }
        }
        statetable ("A B", "IQ") {
            table : "L L : - : L, \
                     H H : - : H, \
                     L H : - : N, \
                     H L : - : N";
        }
    }
    cell ("yokecells__gsrf2_1") {
        /* netlist: build/cells/yokecells__gsrf2_1/pex/yokecells__gsrf2_1.pex.spice */
        area : 12.5120000000;
        cell_leakage_power : 0.0063515014;
        leakage_power () {
            value : 0.0061660063;
            when : "!S&R&!Q";
        }
        leakage_power () {
            value : 0.0065369689;
            when : "!S&!R&!Q";
        }
        leakage_power () {
            value : 0.0061658979;
            when : "S&!R&Q";
        }
        leakage_power () {
            value : 0.0065371327;
            when : "!S&!R&Q";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pin ("S") {
            direction : "input";
            capacitance : 0.0037312000;
            rise_capacitance : 0.0066635000;
            fall_capacitance : 0.0007989000;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                fall_power ("input_energy_template_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0001884618, 0.0001882944, 0.0001886094, 0.0001885932, 0.0001885986, 0.0001886076, 0.0001886274");
                }
            }
        }
        pin ("R") {
            direction : "input";
            capacitance : 0.0038620167;
            rise_capacitance : 0.0069223333;
            fall_capacitance : 0.0008017000;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                fall_power ("input_energy_template_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0001433927, 0.0001433362, 0.0001436927, 0.0001436765, 0.0001436863, 0.0001436976, 0.0001437196");
                }
            }
        }
        pin ("IQ") {
            direction : "internal";
            internal_node : "IQ";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Q") {
            direction : "output";
            state_function : "IQ";
            max_capacitance : 0.0521950000;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                related_pin : "S";
                rise_power ("energy_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0189233100, 0.0188369748, 0.0187114626, 0.0185613066, 0.0184280760, 0.0183668220, 0.0184158000", \
                           "0.0188398800, 0.0187541748, 0.0186295626, 0.0184805766, 0.0183487860, 0.0182894220, 0.0183411000", \
                           "0.0190176300, 0.0189265248, 0.0187939026, 0.0186348366, 0.0184919760, 0.0184193820, 0.0184572000", \
                           "0.0202408200, 0.0201233448, 0.0199504026, 0.0197409366, 0.0195408360, 0.0194056920, 0.0193761000", \
                           "0.0219869100, 0.0218177748, 0.0215599626, 0.0212444766, 0.0209325960, 0.0206872020, 0.0205407000", \
                           "0.0253392300, 0.0250746948, 0.0246412026, 0.0240761466, 0.0234942660, 0.0229833720, 0.0225666000", \
                           "0.0335589300, 0.0332355348, 0.0326774826, 0.0318897666, 0.0309839760, 0.0300183120, 0.0289485000");
                }
            }
            internal_power () {
                related_pin : "R";
                fall_power ("energy_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0172881900, 0.0173015100, 0.0170019000, 0.0162097200, 0.0152754300, 0.0145855800, 0.0140306400", \
                           "0.0172068300, 0.0172213200, 0.0169315200, 0.0161541900, 0.0152341200, 0.0145548000, 0.0140057100", \
                           "0.0173698200, 0.0174299400, 0.0172224000, 0.0165339900, 0.0156336300, 0.0149201100, 0.0142819200", \
                           "0.0185274900, 0.0187228800, 0.0187839900, 0.0184016700, 0.0175951800, 0.0166939200, 0.0156203100", \
                           "0.0202046400, 0.0204912000, 0.0208345500, 0.0210301200, 0.0207432000, 0.0197700300, 0.0182414700", \
                           "0.0229950000, 0.0232883100, 0.0236778300, 0.0240755400, 0.0243571500, 0.0242426700, 0.0232219800", \
                           "0.0306466200, 0.0309239100, 0.0313596000, 0.0319683600, 0.0326912400, 0.0332728200, 0.0332748900");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : "positive_unate";
                timing_type : "preset";
                cell_rise ("delay_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.5514860000, 0.5749172000, 0.6181475000, 0.6898963000, 0.7928662000, 0.9206250000, 1.1338450000", \
                           "0.5462563000, 0.5696284000, 0.6127453000, 0.6842961000, 0.7869926000, 0.9145315000, 1.1277670000", \
                           "0.5681717000, 0.5919617000, 0.6358987000, 0.7089477000, 0.8138988000, 0.9433648000, 1.1565010000", \
                           "0.6792449000, 0.7049126000, 0.7525734000, 0.8324927000, 0.9480148000, 1.0870990000, 1.3000230000", \
                           "0.8785265000, 0.9075645000, 0.9622522000, 1.0558800000, 1.1934290000, 1.3532940000, 1.5666890000", \
                           "1.2961690000, 1.3300820000, 1.3950800000, 1.5080970000, 1.6761790000, 1.8670170000, 2.0821760000", \
                           "2.5893860000, 2.6236450000, 2.6903920000, 2.8085370000, 2.9877190000, 3.1940760000, 3.4079030000");
                }
                rise_transition ("delay_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.1585438000, 0.1740173000, 0.2006445000, 0.2375652000, 0.2752527000, 0.3436290000, 0.5927811000", \
                           "0.1579242000, 0.1733740000, 0.1999460000, 0.2367850000, 0.2744657000, 0.3431506000, 0.5926819000", \
                           "0.1627919000, 0.1784141000, 0.2053781000, 0.2428273000, 0.2805991000, 0.3469448000, 0.5934677000", \
                           "0.1868602000, 0.2031618000, 0.2318706000, 0.2723471000, 0.3109661000, 0.3663502000, 0.5979017000", \
                           "0.2366280000, 0.2544357000, 0.2870713000, 0.3348422000, 0.3764162000, 0.4099355000, 0.6092551000", \
                           "0.3731868000, 0.3879975000, 0.4170179000, 0.4619644000, 0.4953485000, 0.4897753000, 0.6335902000", \
                           "0.5015524000, 0.5116447000, 0.5326207000, 0.5672582000, 0.5900338000, 0.5610328000, 0.6626963000");
                }
            }
            timing () {
                related_pin : "R";
                timing_sense : "negative_unate";
                timing_type : "clear";
                cell_fall ("delay_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0649011700, 0.0807627900, 0.1466505000, 0.7796312000, 0.8142661000, 0.8853553000, 1.0128250000", \
                           "0.0616578800, 0.0772739700, 0.1414221000, 0.7749630000, 0.8106168000, 0.8820251000, 1.0095770000", \
                           "0.0626049000, 0.0791374300, 0.1552545000, 0.8350073000, 0.8679380000, 0.9368939000, 1.0618180000", \
                           "0.0741916000, 0.0990363500, 1.0376840000, 1.0709830000, 1.1041190000, 1.1665540000, 1.2813720000", \
                           "0.1106186000, 1.2941850000, 1.3680310000, 1.4438980000, 1.5143560000, 1.5922790000, 1.7028040000", \
                           "1.7419120000, 1.8159460000, 1.9228020000, 2.0532820000, 2.2010990000, 2.3556960000, 2.5051830000", \
                           "3.0102340000, 3.1013790000, 3.2495590000, 3.4661590000, 3.7528450000, 4.0778540000, 4.3850510000");
                }
                fall_transition ("delay_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.8007814000, 0.8154521000, 0.8187176000, 0.8011666000, 0.7258999000, 0.3076383000, 0.3702860000", \
                           "0.7974130000, 0.8123750000, 0.8164806000, 0.8000490000, 0.7257716000, 0.3076470000, 0.3702573000", \
                           "0.8323223000, 0.8517608000, 0.8628968000, 0.8514980000, 0.7570430000, 0.2997396000, 0.3689353000", \
                           "0.9917707000, 1.0235910000, 1.0540400000, 1.0563720000, 0.2793011000, 0.2762797000, 0.3643806000", \
                           "1.2653710000, 1.3113980000, 1.3658260000, 1.3819580000, 0.2086700000, 0.2554100000, 0.3582311000", \
                           "1.7791840000, 1.8367570000, 1.8990890000, 0.1820487000, 0.1983580000, 0.2466336000, 0.3529343000", \
                           "0.1722329000, 0.1734226000, 0.1755252000, 0.1807670000, 0.1974599000, 0.2452556000, 0.3506449000");
                }
            }
        }
        pin ("Q_N") {
            direction : "output";
            state_function : "!IQ";
            max_capacitance : 0.0521950000;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                related_pin : "S";
                fall_power ("energy_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0189233100, 0.0190004400, 0.0187758000, 0.0179864100, 0.0169332300, 0.0160818300, 0.0153297900", \
                           "0.0188397900, 0.0189144000, 0.0186982200, 0.0179233200, 0.0168848100, 0.0160440300, 0.0152991000", \
                           "0.0190176300, 0.0191412000, 0.0190155600, 0.0183501000, 0.0173505600, 0.0164779200, 0.0156266100", \
                           "0.0202408200, 0.0205058700, 0.0206880300, 0.0204231600, 0.0196172100, 0.0185691600, 0.0172344600", \
                           "0.0219869100, 0.0223096500, 0.0227159100, 0.0230214600, 0.0228921300, 0.0220074300, 0.0203696100", \
                           "0.0253390500, 0.0256706100, 0.0261034200, 0.0265396500, 0.0268655400, 0.0268434000, 0.0259201800", \
                           "0.0335590200, 0.0338420700, 0.0342749700, 0.0348683400, 0.0355779900, 0.0361551600, 0.0361584000");
                }
            }
            internal_power () {
                related_pin : "R";
                rise_power ("energy_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0172881900, 0.0172500948, 0.0171995526, 0.0171479466, 0.0171233460, 0.0171557820, 0.0172593000", \
                           "0.0172068300, 0.0171690948, 0.0171190026, 0.0170680266, 0.0170445960, 0.0170785620, 0.0171837000", \
                           "0.0173697300, 0.0173281248, 0.0172719126, 0.0172130166, 0.0171800460, 0.0172028520, 0.0172989000", \
                           "0.0185274900, 0.0184662648, 0.0183799926, 0.0182813166, 0.0182007360, 0.0181701720, 0.0182115000", \
                           "0.0202046400, 0.0200985048, 0.0199406826, 0.0197510166, 0.0195724260, 0.0194456520, 0.0193860000", \
                           "0.0229950000, 0.0228238848, 0.0225470826, 0.0221870466, 0.0218148660, 0.0214881120, 0.0212157000", \
                           "0.0306467100, 0.0304241148, 0.0300394926, 0.0294854166, 0.0288214560, 0.0280703520, 0.0271854000");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : "negative_unate";
                timing_type : "clear";
                cell_fall ("delay_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0619164700, 0.0766316200, 0.1321312000, 0.9117063000, 0.9366768000, 1.0016200000, 1.1229710000", \
                           "0.0587149000, 0.0732190900, 0.1275384000, 0.9061808000, 0.9321554000, 0.9974691000, 1.1189440000", \
                           "0.0594227400, 0.0746407800, 0.1355946000, 0.9678248000, 0.9935735000, 1.0569040000, 1.1756290000", \
                           "0.0693160300, 0.0910450400, 1.1826810000, 1.2196630000, 1.2528520000, 1.3121000000, 1.4208030000", \
                           "0.0950876900, 1.4689720000, 1.5469510000, 1.6275210000, 1.7036250000, 1.7857290000, 1.8949280000", \
                           "1.9874050000, 2.0655090000, 2.1766350000, 2.3101210000, 2.4608140000, 2.6218980000, 2.7775860000", \
                           "3.3576240000, 3.4513800000, 3.6016650000, 3.8190780000, 4.1087470000, 4.4414180000, 4.7581320000");
                }
                fall_transition ("delay_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0807489500, 0.9345553000, 0.9415041000, 0.9251588000, 0.8539491000, 0.2989408000, 0.3632965000", \
                           "0.0785994400, 0.9307910000, 0.9384501000, 0.9231641000, 0.8530271000, 0.2990665000, 0.3632868000", \
                           "0.0921726000, 0.9719783000, 0.9870196000, 0.9780239000, 0.8947411000, 0.2905731000, 0.3618374000", \
                           "1.1229350000, 1.1584650000, 1.1943050000, 1.2035120000, 0.2488979000, 0.2661464000, 0.3568336000", \
                           "1.4374320000, 1.4874610000, 1.5468420000, 1.5754740000, 0.2003927000, 0.2471679000, 0.3504866000", \
                           "2.0296700000, 2.0924110000, 2.1657870000, 0.1795525000, 0.1945360000, 0.2405982000, 0.3456149000", \
                           "0.1694195000, 0.1712615000, 0.1738973000, 0.1789947000, 0.1940903000, 0.2397747000, 0.3438224000");
                }
            }
            timing () {
                related_pin : "R";
                timing_sense : "positive_unate";
                timing_type : "preset";
                cell_rise ("delay_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.4987727000, 0.5210844000, 0.5619396000, 0.6293888000, 0.7268927000, 0.8524445000, 1.0683660000", \
                           "0.4939902000, 0.5162448000, 0.5569889000, 0.6242475000, 0.7214930000, 0.8468424000, 1.0627620000", \
                           "0.5143663000, 0.5370586000, 0.5786432000, 0.6473833000, 0.7468092000, 0.8740298000, 1.0900530000", \
                           "0.6154749000, 0.6401389000, 0.6855512000, 0.7611254000, 0.8707138000, 1.0071620000, 1.2238240000", \
                           "0.7917933000, 0.8198609000, 0.8721335000, 0.9607567000, 1.0910640000, 1.2476580000, 1.4665930000", \
                           "1.1434760000, 1.1782520000, 1.2437980000, 1.3562150000, 1.5224880000, 1.7150950000, 1.9404010000", \
                           "2.3133180000, 2.3517440000, 2.4248960000, 2.5513570000, 2.7402530000, 2.9598510000, 3.1917880000");
                }
                rise_transition ("delay_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.1335881000, 0.1486477000, 0.1742735000, 0.2103678000, 0.2512944000, 0.3311051000, 0.5895098000", \
                           "0.1331224000, 0.1481508000, 0.1737163000, 0.2097262000, 0.2506366000, 0.3307041000, 0.5894285000", \
                           "0.1371007000, 0.1523746000, 0.1784100000, 0.2150651000, 0.2561050000, 0.3341076000, 0.5901167000", \
                           "0.1561876000, 0.1725220000, 0.2007243000, 0.2405866000, 0.2826955000, 0.3512161000, 0.5939555000", \
                           "0.1931631000, 0.2114706000, 0.2441326000, 0.2915871000, 0.3378749000, 0.3887923000, 0.6037931000", \
                           "0.2965634000, 0.3157074000, 0.3510315000, 0.4035325000, 0.4482388000, 0.4645628000, 0.6269993000", \
                           "0.4281554000, 0.4440152000, 0.4740371000, 0.5200323000, 0.5561026000, 0.5454533000, 0.6592417000");
                }
            }
        }
        statetable ("S R", "IQ") {
            table : "H L : - : H, \
                     L H : - : L, \
                     L L : - : N, \
                     H H : - : X";
        }
    }
    cell ("yokecells__tie_1") {
        /* netlist: build/cells/yokecells__tie_1/pex/yokecells__tie_1.pex.spice */
        area : 3.7536000000;
        cell_leakage_power : -0.0000000117;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pin ("HI") {
            direction : "output";
            function : "1";
            max_capacitance : 0.0521950000;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("LO") {
            direction : "output";
            function : "0";
            max_capacitance : 0.0521950000;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
    }
}
