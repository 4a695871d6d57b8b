/* yokecells__ss_100C_1v60: written by yokechar (char/) from spec/yokecells.yaml and the cells' .char files.
   Model section ss, 100 C, 1.6 V. Units: ns, pF, V, mA,
   leakage nW, internal energy pJ (= V * mA * ns). Do not edit: run `make char lib-update`. */
library ("yokecells__ss_100C_1v60") {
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
    nom_temperature : 100.0000000000;
    nom_voltage : 1.6000000000;
    operating_conditions ("ss_100C_1v60") {
        process : 1.0000000000;
        temperature : 100.0000000000;
        voltage : 1.6000000000;
        tree_type : "balanced_tree";
    }
    default_operating_conditions : "ss_100C_1v60";
    voltage_map ("VGND", 0.0000000000);
    voltage_map ("VNB", 0.0000000000);
    voltage_map ("VPB", 1.6000000000);
    voltage_map ("VPWR", 1.6000000000);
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
    cell ("yokecells__c2_1") {
        /* netlist: build/cells/yokecells__c2_1/pex/yokecells__c2_1.pex.spice */
        area : 11.2608000000;
        cell_leakage_power : 0.0219691650;
        leakage_power () {
            value : 0.0183518300;
            when : "!A&!B&!Q";
        }
        leakage_power () {
            value : 0.0280467600;
            when : "!A&B&!Q";
        }
        leakage_power () {
            value : 0.0192530800;
            when : "!A&B&Q";
        }
        leakage_power () {
            value : 0.0233363800;
            when : "A&!B&!Q";
        }
        leakage_power () {
            value : 0.0239219600;
            when : "A&!B&Q";
        }
        leakage_power () {
            value : 0.0189049800;
            when : "A&B&Q";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
            physical_connection : "device_layer";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
            physical_connection : "device_layer";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.0047262250;
            rise_capacitance : 0.0047366312;
            fall_capacitance : 0.0047158187;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0046661687;
            rise_capacitance : 0.0046443188;
            fall_capacitance : 0.0046880187;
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
                    values("0.0108037440, 0.0108925184, 0.0110583488, 0.0113196608, 0.0116185280, 0.0118472960, 0.0119899200", \
                           "0.0106515680, 0.0107409344, 0.0109084288, 0.0111747008, 0.0114862080, 0.0117232960, 0.0118633600", \
                           "0.0104777280, 0.0105651744, 0.0107285888, 0.0109929408, 0.0113145280, 0.0115719360, 0.0117192000", \
                           "0.0102516000, 0.0103287744, 0.0104743488, 0.0107166208, 0.0110394880, 0.0113429760, 0.0115388800", \
                           "0.0098089120, 0.0098757184, 0.0100039488, 0.0102262208, 0.0105542080, 0.0109284160, 0.0112331200", \
                           "0.0093769760, 0.0094314944, 0.0095369568, 0.0097255808, 0.0100241280, 0.0104204160, 0.0108265600", \
                           "0.0091794560, 0.0092215744, 0.0093046368, 0.0094564608, 0.0097066880, 0.0100693760, 0.0105083200");
                }
                fall_power ("energy_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0244588800, 0.0245387200, 0.0246958400, 0.0249393600, 0.0252137600, 0.0254155200, 0.0255329600", \
                           "0.0243105600, 0.0243920000, 0.0245518400, 0.0247992000, 0.0250784000, 0.0252841600, 0.0254019200", \
                           "0.0241587200, 0.0242444800, 0.0244001600, 0.0246516800, 0.0249401600, 0.0251521600, 0.0252715200", \
                           "0.0239966400, 0.0240764800, 0.0242318400, 0.0244771200, 0.0247683200, 0.0249931200, 0.0251182400", \
                           "0.0238308800, 0.0239064000, 0.0240432000, 0.0242708800, 0.0245593600, 0.0248134400, 0.0249726400", \
                           "0.0235328000, 0.0235947200, 0.0237185600, 0.0239294400, 0.0242296000, 0.0245515200, 0.0248032000", \
                           "0.0233051200, 0.0233553600, 0.0234536000, 0.0236321600, 0.0239108800, 0.0242633600, 0.0246086400");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("energy_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0121544640, 0.0122452224, 0.0124162688, 0.0126916608, 0.0130156480, 0.0132728960, 0.0134344000", \
                           "0.0121039200, 0.0121953024, 0.0123679488, 0.0126503808, 0.0129916480, 0.0132605760, 0.0134185600", \
                           "0.0119674880, 0.0120565824, 0.0122261888, 0.0125068608, 0.0128628480, 0.0131597760, 0.0133262400", \
                           "0.0116767840, 0.0117544864, 0.0119012288, 0.0121479808, 0.0124905280, 0.0128356160, 0.0130648000", \
                           "0.0110479840, 0.0111104704, 0.0112314688, 0.0114446208, 0.0117732480, 0.0121794560, 0.0125406400", \
                           "0.0104847360, 0.0105343104, 0.0106316288, 0.0108079808, 0.0110951680, 0.0114946560, 0.0119358400", \
                           "0.0103532000, 0.0103908864, 0.0104657088, 0.0106047808, 0.0108388480, 0.0111887360, 0.0116339200");
                }
                fall_power ("energy_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0236262400, 0.0237123200, 0.0238713600, 0.0241280000, 0.0244235200, 0.0246505600, 0.0247886400", \
                           "0.0234580800, 0.0235438400, 0.0237075200, 0.0239681600, 0.0242702400, 0.0245027200, 0.0246409600", \
                           "0.0231806400, 0.0232694400, 0.0234299200, 0.0236928000, 0.0240028800, 0.0242411200, 0.0243817600", \
                           "0.0228273600, 0.0229084800, 0.0230640000, 0.0233168000, 0.0236251200, 0.0238756800, 0.0240248000", \
                           "0.0224944000, 0.0225678400, 0.0227024000, 0.0229257600, 0.0232201600, 0.0234958400, 0.0236868800", \
                           "0.0221483200, 0.0222081600, 0.0223206400, 0.0225201600, 0.0228145600, 0.0231504000, 0.0234443200", \
                           "0.0221260800, 0.0221705600, 0.0222590400, 0.0224235200, 0.0226897600, 0.0230425600, 0.0234161600");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.1881216000, 0.1955134000, 0.2109779000, 0.2428661000, 0.3086143000, 0.4467660000, 0.7429273000", \
                           "0.1932152000, 0.2006109000, 0.2160816000, 0.2480024000, 0.3138185000, 0.4520047000, 0.7480999000", \
                           "0.2037437000, 0.2111269000, 0.2265785000, 0.2584903000, 0.3243822000, 0.4627046000, 0.7588322000", \
                           "0.2264613000, 0.2337720000, 0.2490869000, 0.2808331000, 0.3467341000, 0.4854041000, 0.7818975000", \
                           "0.2758330000, 0.2831007000, 0.2983307000, 0.3299649000, 0.3959088000, 0.5350908000, 0.8323926000", \
                           "0.3639490000, 0.3714082000, 0.3869288000, 0.4188423000, 0.4849148000, 0.6244408000, 0.9223640000", \
                           "0.4945850000, 0.5025542000, 0.5188871000, 0.5517520000, 0.6183553000, 0.7577588000, 1.0560360000");
                }
                rise_transition ("delay_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0749289800, 0.0831643900, 0.1011502000, 0.1406602000, 0.2276157000, 0.4180580000, 0.8325297000", \
                           "0.0749148400, 0.0831483000, 0.1011298000, 0.1406312000, 0.2275742000, 0.4179966000, 0.8324356000", \
                           "0.0749120600, 0.0831465800, 0.1011288000, 0.1406263000, 0.2275618000, 0.4179757000, 0.8323994000", \
                           "0.0749764200, 0.0832164600, 0.1012000000, 0.1406832000, 0.2275831000, 0.4179724000, 0.8323913000", \
                           "0.0758225400, 0.0839516000, 0.1017562000, 0.1410042000, 0.2276894000, 0.4179794000, 0.8323827000", \
                           "0.0797497100, 0.0876966800, 0.1050865000, 0.1435057000, 0.2292463000, 0.4186580000, 0.8325258000", \
                           "0.0890477700, 0.0965612300, 0.1130651000, 0.1498740000, 0.2331008000, 0.4203479000, 0.8335511000");
                }
                cell_fall ("delay_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.2980691000, 0.3037062000, 0.3149376000, 0.3362139000, 0.3750883000, 0.4472091000, 0.5898013000", \
                           "0.3029808000, 0.3086320000, 0.3198889000, 0.3412068000, 0.3801293000, 0.4522802000, 0.5948758000", \
                           "0.3155274000, 0.3211761000, 0.3324360000, 0.3537784000, 0.3927533000, 0.4649504000, 0.6075629000", \
                           "0.3438316000, 0.3494515000, 0.3606638000, 0.3819562000, 0.4209290000, 0.4931673000, 0.6358072000", \
                           "0.4075262000, 0.4131018000, 0.4242351000, 0.4454332000, 0.4843951000, 0.5567455000, 0.6995015000", \
                           "0.5493193000, 0.5550395000, 0.5664071000, 0.5879502000, 0.6274061000, 0.7003471000, 0.8435819000", \
                           "0.8120133000, 0.8185199000, 0.8314178000, 0.8556402000, 0.8990647000, 0.9765428000, 1.1231740000");
                }
                fall_transition ("delay_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0629169300, 0.0669118000, 0.0753934600, 0.0931677800, 0.1303555000, 0.2099119000, 0.3860845000", \
                           "0.0629069100, 0.0669078500, 0.0753870500, 0.0931555900, 0.1303364000, 0.2098884000, 0.3860524000", \
                           "0.0629088100, 0.0669095700, 0.0753870500, 0.0931485800, 0.1303274000, 0.2098729000, 0.3860408000", \
                           "0.0629181700, 0.0669193900, 0.0753961200, 0.0931617400, 0.1303291000, 0.2098627000, 0.3860337000", \
                           "0.0629918800, 0.0670025900, 0.0755101400, 0.0932899000, 0.1304216000, 0.2098934000, 0.3860351000", \
                           "0.0659252200, 0.0698305800, 0.0781113000, 0.0954665100, 0.1318908000, 0.2106427000, 0.3862860000", \
                           "0.0794652900, 0.0834654800, 0.0918934200, 0.1093679000, 0.1454160000, 0.2220224000, 0.3935202000");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.1878892000, 0.1953000000, 0.2108100000, 0.2428098000, 0.3087649000, 0.4471523000, 0.7434883000", \
                           "0.1928785000, 0.2002914000, 0.2158106000, 0.2478574000, 0.3139168000, 0.4523711000, 0.7486443000", \
                           "0.2042358000, 0.2116334000, 0.2271229000, 0.2591521000, 0.3253051000, 0.4639354000, 0.7602351000", \
                           "0.2301743000, 0.2374902000, 0.2528190000, 0.2846055000, 0.3506567000, 0.4896270000, 0.7863672000", \
                           "0.2877827000, 0.2950085000, 0.3101719000, 0.3417285000, 0.4076655000, 0.5470728000, 0.8447930000", \
                           "0.3821076000, 0.3894662000, 0.4048330000, 0.4366097000, 0.5028076000, 0.6426693000, 0.9408056000", \
                           "0.5125913000, 0.5203070000, 0.5361695000, 0.5683249000, 0.6342493000, 0.7735000000, 1.0724000000");
                }
                rise_transition ("delay_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0749382100, 0.0831730300, 0.1011565000, 0.1406672000, 0.2276294000, 0.4180882000, 0.8325779000", \
                           "0.0749210100, 0.0831538300, 0.1011323000, 0.1406348000, 0.2275864000, 0.4180311000, 0.8325003000", \
                           "0.0749145800, 0.0831487500, 0.1011297000, 0.1406230000, 0.2275581000, 0.4179883000, 0.8324343000", \
                           "0.0749618600, 0.0832013200, 0.1011853000, 0.1406708000, 0.2275738000, 0.4179700000, 0.8323973000", \
                           "0.0756101900, 0.0837764300, 0.1016296000, 0.1409289000, 0.2276460000, 0.4179531000, 0.8323679000", \
                           "0.0796597400, 0.0876194900, 0.1050865000, 0.1437647000, 0.2298970000, 0.4192398000, 0.8324817000", \
                           "0.0896519700, 0.0968600900, 0.1129538000, 0.1494635000, 0.2328936000, 0.4209184000, 0.8348890000");
                }
                cell_fall ("delay_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.2951996000, 0.3008846000, 0.3121994000, 0.3336082000, 0.3726498000, 0.4449263000, 0.5876322000", \
                           "0.2985562000, 0.3042472000, 0.3155804000, 0.3370291000, 0.3761257000, 0.4484376000, 0.5911403000", \
                           "0.3077409000, 0.3134053000, 0.3247031000, 0.3461279000, 0.3852365000, 0.4575708000, 0.6002749000", \
                           "0.3331982000, 0.3388194000, 0.3500393000, 0.3713630000, 0.4104127000, 0.4827542000, 0.6254725000", \
                           "0.4000089000, 0.4055744000, 0.4166903000, 0.4378707000, 0.4768509000, 0.5492817000, 0.6921336000", \
                           "0.5602694000, 0.5658894000, 0.5771025000, 0.5984695000, 0.6378045000, 0.7107497000, 0.8540890000", \
                           "0.8490437000, 0.8555676000, 0.8683246000, 0.8919376000, 0.9341771000, 1.0104020000, 1.1567400000");
                }
                fall_transition ("delay_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0629385600, 0.0669350100, 0.0754105000, 0.0931704500, 0.1303473000, 0.2099124000, 0.3861374000", \
                           "0.0629175600, 0.0669158400, 0.0753884000, 0.0931410500, 0.1303046000, 0.2098639000, 0.3860712000", \
                           "0.0629047800, 0.0669060100, 0.0753772900, 0.0931255400, 0.1302803000, 0.2098312000, 0.3860328000", \
                           "0.0629173300, 0.0669098800, 0.0753886600, 0.0931430100, 0.1302939000, 0.2098195000, 0.3860129000", \
                           "0.0630013800, 0.0670166800, 0.0755201100, 0.0933059400, 0.1304290000, 0.2098749000, 0.3860186000", \
                           "0.0656439900, 0.0695251500, 0.0777949500, 0.0951433100, 0.1316913000, 0.2105304000, 0.3862315000", \
                           "0.0850920600, 0.0884024400, 0.0955316700, 0.1110428000, 0.1452161000, 0.2213034000, 0.3940034000");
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
}
