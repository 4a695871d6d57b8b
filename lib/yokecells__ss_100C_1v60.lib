/* yokecells__ss_100C_1v60: written by yokechar (char/) from the cells' charjobs (celldef.py charjob: cell.yaml
   and spec/yokecells.yaml). Model section ss, 100 C, 1.6 V. Units: ns, pF, V, mA,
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
    power_lut_template ("input_energy_template_7") {
        variable_1 : "input_transition_time";
        index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
    }
    cell ("yokecells__c2_1") {
        /* netlist: build/cells/yokecells__c2_1/pex/yokecells__c2_1.pex.spice */
        area : 8.7584000000;
        cell_leakage_power : 0.0079874683;
        leakage_power () {
            value : 0.0054941840;
            when : "!A&!B&!Q";
        }
        leakage_power () {
            value : 0.0055278368;
            when : "A&!B&!Q";
        }
        leakage_power () {
            value : 0.0066050464;
            when : "!A&B&!Q";
        }
        leakage_power () {
            value : 0.0097959328;
            when : "A&B&Q";
        }
        leakage_power () {
            value : 0.0100998608;
            when : "!A&B&Q";
        }
        leakage_power () {
            value : 0.0104019488;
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
            capacitance : 0.0026919719;
            rise_capacitance : 0.0026985312;
            fall_capacitance : 0.0026854125;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0030294094;
            rise_capacitance : 0.0030194312;
            fall_capacitance : 0.0030393875;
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
                    values("0.0087561600, 0.0088239104, 0.0089546368, 0.0091798208, 0.0094911680, 0.0098013760, 0.0100347200", \
                           "0.0086749280, 0.0087428064, 0.0088739008, 0.0090996608, 0.0094134080, 0.0097264960, 0.0099595200", \
                           "0.0085851360, 0.0086527904, 0.0087835648, 0.0090081408, 0.0093223680, 0.0096392960, 0.0098750400", \
                           "0.0085001120, 0.0085665504, 0.0086918208, 0.0089057408, 0.0092084480, 0.0095295360, 0.0097792000", \
                           "0.0083543520, 0.0084118464, 0.0085208288, 0.0087079808, 0.0089857280, 0.0093151360, 0.0096081600", \
                           "0.0081563040, 0.0082027264, 0.0082908448, 0.0084451008, 0.0086852480, 0.0090048960, 0.0093433600", \
                           "0.0080498400, 0.0080832864, 0.0081487328, 0.0082671808, 0.0084601280, 0.0087380160, 0.0090796800");
                }
                fall_power ("energy_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0166195200, 0.0166761600, 0.0167921600, 0.0170020800, 0.0173064000, 0.0176211200, 0.0178638400", \
                           "0.0165508800, 0.0166084800, 0.0167243200, 0.0169350400, 0.0172404800, 0.0175555200, 0.0177992000", \
                           "0.0164908800, 0.0165480000, 0.0166640000, 0.0168739200, 0.0171798400, 0.0174972800, 0.0177425600", \
                           "0.0164188800, 0.0164755200, 0.0165904000, 0.0167985600, 0.0171043200, 0.0174219200, 0.0176715200", \
                           "0.0163484800, 0.0164040000, 0.0165155200, 0.0167160000, 0.0170102400, 0.0173267200, 0.0175875200", \
                           "0.0162600000, 0.0163086400, 0.0164054400, 0.0165806400, 0.0168491200, 0.0171681600, 0.0174641600", \
                           "0.0161518400, 0.0161868800, 0.0162587200, 0.0163960000, 0.0166227200, 0.0169304000, 0.0172673600");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("energy_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0090797440, 0.0091481984, 0.0092808928, 0.0095046208, 0.0097884480, 0.0100063360, 0.0101094400", \
                           "0.0090638880, 0.0091320864, 0.0092649088, 0.0094910208, 0.0097857280, 0.0100165760, 0.0101204800", \
                           "0.0090058560, 0.0090737984, 0.0092049248, 0.0094305408, 0.0097337280, 0.0099879360, 0.0101019200", \
                           "0.0088804160, 0.0089460384, 0.0090698368, 0.0092767808, 0.0095623680, 0.0098413760, 0.0099980800", \
                           "0.0085596960, 0.0086106304, 0.0087071008, 0.0088731008, 0.0091238080, 0.0094296960, 0.0096881600", \
                           "0.0081425920, 0.0081821984, 0.0082590528, 0.0083950208, 0.0086116480, 0.0089106560, 0.0092372800", \
                           "0.0079491040, 0.0079765984, 0.0080314688, 0.0081334208, 0.0083054080, 0.0085620160, 0.0088875200");
                }
                fall_power ("energy_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0174771200, 0.0175371200, 0.0176555200, 0.0178660800, 0.0181444800, 0.0183664000, 0.0184715200", \
                           "0.0173966400, 0.0174577600, 0.0175787200, 0.0177915200, 0.0180752000, 0.0183036800, 0.0184094400", \
                           "0.0172563200, 0.0173156800, 0.0174345600, 0.0176494400, 0.0179392000, 0.0181752000, 0.0182841600", \
                           "0.0170476800, 0.0171051200, 0.0172212800, 0.0174296000, 0.0177172800, 0.0179640000, 0.0180798400", \
                           "0.0168272000, 0.0168822400, 0.0169908800, 0.0171830400, 0.0174505600, 0.0177060800, 0.0178478400", \
                           "0.0166249600, 0.0166678400, 0.0167539200, 0.0169072000, 0.0171403200, 0.0174128000, 0.0176265600", \
                           "0.0165028800, 0.0165302400, 0.0165883200, 0.0167030400, 0.0169001600, 0.0171747200, 0.0174590400");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.2060927000, 0.2142447000, 0.2308427000, 0.2640784000, 0.3311007000, 0.4704093000, 0.7676172000", \
                           "0.2114857000, 0.2196358000, 0.2362315000, 0.2694631000, 0.3364871000, 0.4757839000, 0.7729387000", \
                           "0.2228317000, 0.2309800000, 0.2475710000, 0.2807904000, 0.3478139000, 0.4871288000, 0.7842780000", \
                           "0.2476536000, 0.2557870000, 0.2723387000, 0.3054775000, 0.3724186000, 0.5117662000, 0.8090190000", \
                           "0.3033924000, 0.3114722000, 0.3279184000, 0.3608846000, 0.4276623000, 0.5670836000, 0.8646621000", \
                           "0.4126599000, 0.4210800000, 0.4380439000, 0.4715712000, 0.5386776000, 0.6781049000, 0.9759112000", \
                           "0.5902026000, 0.5995066000, 0.6178911000, 0.6531981000, 0.7216655000, 0.8614832000, 1.1594560000");
                }
                rise_transition ("delay_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0673242200, 0.0754256600, 0.0929807000, 0.1314219000, 0.2167117000, 0.4057874000, 0.8198304000", \
                           "0.0673048000, 0.0754016000, 0.0929630700, 0.1313911000, 0.2166662000, 0.4057190000, 0.8197297000", \
                           "0.0672940600, 0.0754056900, 0.0929587300, 0.1313809000, 0.2166521000, 0.4056913000, 0.8196794000", \
                           "0.0673013200, 0.0754160400, 0.0929730000, 0.1314026000, 0.2166660000, 0.4056892000, 0.8196684000", \
                           "0.0675516900, 0.0756470000, 0.0931831000, 0.1315646000, 0.2167406000, 0.4056951000, 0.8196609000", \
                           "0.0723550900, 0.0802569500, 0.0973469800, 0.1348652000, 0.2186708000, 0.4063269000, 0.8196995000", \
                           "0.0838271000, 0.0913643800, 0.1076369000, 0.1434397000, 0.2245234000, 0.4093366000, 0.8210822000");
                }
                cell_fall ("delay_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.3862545000, 0.3938813000, 0.4086117000, 0.4354133000, 0.4819834000, 0.5629548000, 0.7127590000", \
                           "0.3912256000, 0.3988569000, 0.4135948000, 0.4404078000, 0.4869898000, 0.5679676000, 0.7177700000", \
                           "0.4040381000, 0.4116668000, 0.4264033000, 0.4532194000, 0.4998123000, 0.5808036000, 0.7306177000", \
                           "0.4323084000, 0.4399271000, 0.4546447000, 0.4814371000, 0.5280123000, 0.6090069000, 0.7588402000", \
                           "0.4950010000, 0.5026101000, 0.5173023000, 0.5440416000, 0.5905634000, 0.6715607000, 0.8214486000", \
                           "0.6381799000, 0.6457657000, 0.6604156000, 0.6871035000, 0.7336388000, 0.8147902000, 0.9649001000", \
                           "0.9222784000, 0.9308018000, 0.9471437000, 0.9765362000, 1.0267910000, 1.1120910000, 1.2653920000");
                }
                fall_transition ("delay_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0745413900, 0.0790275200, 0.0883061900, 0.1071151000, 0.1450513000, 0.2236003000, 0.3951404000", \
                           "0.0745334900, 0.0790205200, 0.0883003200, 0.1071064000, 0.1450394000, 0.2235844000, 0.3951157000", \
                           "0.0745285400, 0.0790195900, 0.0883003700, 0.1071042000, 0.1450364000, 0.2235803000, 0.3951104000", \
                           "0.0745326300, 0.0790193700, 0.0883008600, 0.1071109000, 0.1450440000, 0.2235822000, 0.3951081000", \
                           "0.0745364100, 0.0790277700, 0.0883173900, 0.1071493000, 0.1450955000, 0.2236180000, 0.3951166000", \
                           "0.0749084300, 0.0794016300, 0.0887059600, 0.1075479000, 0.1454468000, 0.2238326000, 0.3951923000", \
                           "0.0891506100, 0.0936117100, 0.1028148000, 0.1213652000, 0.1583948000, 0.2345443000, 0.4016542000");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.2097142000, 0.2178797000, 0.2344989000, 0.2677369000, 0.3345620000, 0.4731888000, 0.7694431000", \
                           "0.2149787000, 0.2231403000, 0.2397564000, 0.2730090000, 0.3399033000, 0.4786052000, 0.7748234000", \
                           "0.2268848000, 0.2350370000, 0.2516359000, 0.2848642000, 0.3518109000, 0.4906671000, 0.7869252000", \
                           "0.2540276000, 0.2621566000, 0.2786915000, 0.3117775000, 0.3785907000, 0.5176272000, 0.8141873000", \
                           "0.3168070000, 0.3248359000, 0.3411890000, 0.3739997000, 0.4405742000, 0.5798085000, 0.8771140000", \
                           "0.4368866000, 0.4452034000, 0.4619928000, 0.4953046000, 0.5624212000, 0.7017221000, 0.9993898000", \
                           "0.6162558000, 0.6255137000, 0.6436757000, 0.6784280000, 0.7461012000, 0.8854500000, 1.1836770000");
                }
                rise_transition ("delay_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0673345500, 0.0754434700, 0.0929960600, 0.1314421000, 0.2167529000, 0.4058403000, 0.8198784000", \
                           "0.0673180700, 0.0754207800, 0.0929738000, 0.1314106000, 0.2167059000, 0.4057771000, 0.8197968000", \
                           "0.0672979900, 0.0754117300, 0.0929648500, 0.1313901000, 0.2166744000, 0.4057260000, 0.8197254000", \
                           "0.0673068900, 0.0754159100, 0.0929790300, 0.1314156000, 0.2166872000, 0.4057078000, 0.8196875000", \
                           "0.0676142900, 0.0757283600, 0.0932693200, 0.1316406000, 0.2167820000, 0.4057004000, 0.8196597000", \
                           "0.0727648900, 0.0805558300, 0.0975101800, 0.1351526000, 0.2190578000, 0.4066115000, 0.8196778000", \
                           "0.0881318000, 0.0949398100, 0.1100532000, 0.1444759000, 0.2246386000, 0.4094790000, 0.8219673000");
                }
                cell_fall ("delay_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.3943508000, 0.4020772000, 0.4169586000, 0.4439154000, 0.4904916000, 0.5712084000, 0.7207400000", \
                           "0.3977968000, 0.4055355000, 0.4204482000, 0.4474716000, 0.4941370000, 0.5749212000, 0.7244695000", \
                           "0.4066124000, 0.4143071000, 0.4291665000, 0.4561591000, 0.5028564000, 0.5837017000, 0.7332788000", \
                           "0.4305324000, 0.4381692000, 0.4529259000, 0.4797837000, 0.5263918000, 0.6072493000, 0.7568493000", \
                           "0.4939994000, 0.5016013000, 0.5162764000, 0.5429646000, 0.5893871000, 0.6702183000, 0.8198766000", \
                           "0.6519547000, 0.6595028000, 0.6740821000, 0.7006561000, 0.7470519000, 0.8280746000, 0.9780352000", \
                           "0.9747468000, 0.9834501000, 0.9999618000, 1.0292380000, 1.0788990000, 1.1635250000, 1.3167500000");
                }
                fall_transition ("delay_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0745637700, 0.0790491500, 0.0883243800, 0.1071501000, 0.1451582000, 0.2238224000, 0.3953645000", \
                           "0.0745456200, 0.0790269100, 0.0883007700, 0.1071211000, 0.1451196000, 0.2237768000, 0.3953038000", \
                           "0.0745384200, 0.0790198200, 0.0882979300, 0.1071143000, 0.1450991000, 0.2237473000, 0.3952759000", \
                           "0.0745331300, 0.0790184600, 0.0883035200, 0.1071199000, 0.1451015000, 0.2237286000, 0.3952584000", \
                           "0.0745438000, 0.0790340100, 0.0883302400, 0.1071882000, 0.1451881000, 0.2237641000, 0.3952554000", \
                           "0.0749223000, 0.0794439300, 0.0887924700, 0.1076907000, 0.1456370000, 0.2240221000, 0.3953235000", \
                           "0.0948861100, 0.0988879800, 0.1071482000, 0.1241170000, 0.1595061000, 0.2350890000, 0.4022070000");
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
        cell_leakage_power : 0.0237314022;
        leakage_power () {
            value : 0.0183507363;
            when : "!S&R&!Q";
        }
        leakage_power () {
            value : 0.0291121264;
            when : "!S&!R&!Q";
        }
        leakage_power () {
            value : 0.0183505811;
            when : "S&!R&Q";
        }
        leakage_power () {
            value : 0.0291121648;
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
            capacitance : 0.0037714187;
            rise_capacitance : 0.0066760625;
            fall_capacitance : 0.0008667750;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                fall_power ("input_energy_template_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0001447107, 0.0001447125, 0.0001449557, 0.0001449200, 0.0001449214, 0.0001449322, 0.0001449493");
                }
            }
        }
        pin ("R") {
            direction : "input";
            capacitance : 0.0039040687;
            rise_capacitance : 0.0069385625;
            fall_capacitance : 0.0008695750;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            internal_power () {
                fall_power ("input_energy_template_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    values("0.0001093034, 0.0001092642, 0.0001094846, 0.0001094440, 0.0001094430, 0.0001094510, 0.0001094608");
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
                    values("0.0154313600, 0.0153596512, 0.0152516544, 0.0151187104, 0.0149884640, 0.0148999680, 0.0148896000", \
                           "0.0154092800, 0.0153378112, 0.0152301344, 0.0150976704, 0.0149679040, 0.0148801280, 0.0148704000", \
                           "0.0153446400, 0.0152731712, 0.0151654944, 0.0150331104, 0.0149035840, 0.0148160480, 0.0148064000", \
                           "0.0155408800, 0.0154631712, 0.0153446144, 0.0151977504, 0.0150527840, 0.0149479680, 0.0149184000", \
                           "0.0161931200, 0.0160950912, 0.0159416544, 0.0157466304, 0.0155518240, 0.0153978080, 0.0153136000", \
                           "0.0175220800, 0.0173755712, 0.0171416544, 0.0168366304, 0.0165259040, 0.0162628480, 0.0160688000", \
                           "0.0205202400, 0.0203089312, 0.0199557344, 0.0194722304, 0.0189427840, 0.0184369280, 0.0179704000");
                }
            }
            internal_power () {
                related_pin : "R";
                fall_power ("energy_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0140981600, 0.0141327200, 0.0140144800, 0.0136134400, 0.0130598400, 0.0124590400, 0.0117380000", \
                           "0.0140732000, 0.0141062400, 0.0139884800, 0.0135913600, 0.0130426400, 0.0124468800, 0.0117287200", \
                           "0.0140090400, 0.0140449600, 0.0139416000, 0.0135702400, 0.0130431200, 0.0124503200, 0.0117261600", \
                           "0.0142833600, 0.0143771200, 0.0143892000, 0.0141645600, 0.0137008000, 0.0130064000, 0.0121504800", \
                           "0.0149243200, 0.0150586400, 0.0152016800, 0.0152389600, 0.0149913600, 0.0143064800, 0.0133004800", \
                           "0.0160156800, 0.0161424800, 0.0162962400, 0.0164176000, 0.0164138400, 0.0160971200, 0.0152616000", \
                           "0.0186342400, 0.0187430400, 0.0188956000, 0.0190685600, 0.0192006400, 0.0191694400, 0.0187512000");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : "positive_unate";
                timing_type : "preset";
                cell_rise ("delay_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("1.3026570000, 1.3528650000, 1.4440730000, 1.5923190000, 1.8008120000, 2.0422460000, 2.3472070000", \
                           "1.2961280000, 1.3462770000, 1.4373740000, 1.5854130000, 1.7935630000, 2.0346340000, 2.3395440000", \
                           "1.2931370000, 1.3432630000, 1.4343160000, 1.5822880000, 1.7903770000, 2.0313900000, 2.3362770000", \
                           "1.3912530000, 1.4428820000, 1.5370070000, 1.6913020000, 1.9102020000, 2.1627120000, 2.4694800000", \
                           "1.6659720000, 1.7238800000, 1.8308460000, 2.0088530000, 2.2629420000, 2.5502790000, 2.8639920000", \
                           "2.1978410000, 2.2675190000, 2.3974600000, 2.6155560000, 2.9266790000, 3.2692180000, 3.5964910000", \
                           "3.4414030000, 3.5208830000, 3.6713510000, 3.9271670000, 4.2946840000, 4.6952940000, 5.0395080000");
                }
                rise_transition ("delay_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.3508571000, 0.3801550000, 0.4290346000, 0.4941897000, 0.5501571000, 0.5909934000, 0.8475350000", \
                           "0.3502594000, 0.3795259000, 0.4283396000, 0.4933619000, 0.5492059000, 0.5902616000, 0.8472991000", \
                           "0.3500984000, 0.3793436000, 0.4281246000, 0.4930960000, 0.5489015000, 0.5900348000, 0.8472250000", \
                           "0.3675639000, 0.3977687000, 0.4489209000, 0.5183707000, 0.5781427000, 0.6123591000, 0.8544298000", \
                           "0.4313181000, 0.4667205000, 0.5277944000, 0.6111171000, 0.6769289000, 0.6842886000, 0.8782093000", \
                           "0.6015072000, 0.6392494000, 0.7059412000, 0.7969461000, 0.8571417000, 0.8125223000, 0.9230742000", \
                           "0.8879353000, 0.9192361000, 0.9773253000, 1.0580520000, 1.0960580000, 0.9852507000, 0.9897622000");
                }
            }
            timing () {
                related_pin : "R";
                timing_sense : "negative_unate";
                timing_type : "clear";
                cell_fall ("delay_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.1755257000, 0.3172743000, 1.9229550000, 1.9249500000, 1.9449550000, 2.0263710000, 2.1990760000", \
                           "0.1704925000, 0.3026419000, 1.9152820000, 1.9183180000, 1.9391840000, 2.0209700000, 2.1938070000", \
                           "0.1657636000, 0.2891669000, 1.9190470000, 1.9274970000, 1.9517680000, 2.0343330000, 2.2068630000", \
                           "0.1909665000, 2.0563920000, 2.1060720000, 2.1414120000, 2.1811190000, 2.2649660000, 2.4325310000", \
                           "2.4131520000, 2.4826450000, 2.5701250000, 2.6597130000, 2.7501360000, 2.8581580000, 3.0246100000", \
                           "3.1355780000, 3.2278130000, 3.3563480000, 3.5105250000, 3.6840290000, 3.8623910000, 4.0581560000", \
                           "4.5449420000, 4.6500130000, 4.8134080000, 5.0382600000, 5.3115070000, 5.5984700000, 5.8792810000");
                }
                fall_transition ("delay_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("1.8926530000, 1.9119350000, 1.9059650000, 1.8159400000, 0.3941692000, 0.4184269000, 0.5644988000", \
                           "1.8889040000, 1.9083380000, 1.9030400000, 1.8147970000, 0.3949338000, 0.4185342000, 0.5645139000", \
                           "1.8906950000, 1.9120140000, 1.9108300000, 1.8275900000, 0.3915679000, 0.4176356000, 0.5642255000", \
                           "2.0263210000, 2.0599270000, 2.0790710000, 1.9991990000, 0.3512981000, 0.4076594000, 0.5613488000", \
                           "2.4097080000, 2.4598380000, 2.5001590000, 0.2862758000, 0.3142881000, 0.3925773000, 0.5557820000", \
                           "3.1036060000, 3.1602790000, 3.1384460000, 0.2767690000, 0.3047517000, 0.3836973000, 0.5503296000", \
                           "0.2651111000, 0.2660926000, 0.2676452000, 0.2739664000, 0.3027438000, 0.3809473000, 0.5469235000");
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
                    values("0.0154313600, 0.0155453600, 0.0155568800, 0.0152537600, 0.0146768000, 0.0139182400, 0.0129732000", \
                           "0.0154092800, 0.0155216000, 0.0155319200, 0.0152298400, 0.0146579200, 0.0139036000, 0.0129615200", \
                           "0.0153445600, 0.0154592000, 0.0154809600, 0.0152037600, 0.0146536800, 0.0139031200, 0.0129575200", \
                           "0.0155408000, 0.0156844000, 0.0158070400, 0.0157254400, 0.0152883200, 0.0144893600, 0.0134436000", \
                           "0.0161929600, 0.0163473600, 0.0165244800, 0.0166208800, 0.0164712000, 0.0158633600, 0.0147856000", \
                           "0.0175216000, 0.0176688800, 0.0178499200, 0.0180051200, 0.0180498400, 0.0178172800, 0.0170350400", \
                           "0.0205181600, 0.0206401600, 0.0208096800, 0.0210034400, 0.0211613600, 0.0211573600, 0.0207805600");
                }
            }
            internal_power () {
                related_pin : "R";
                rise_power ("energy_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.0140980800, 0.0140667712, 0.0140222144, 0.0139715904, 0.0139301440, 0.0139190080, 0.0139608000", \
                           "0.0140730400, 0.0140419712, 0.0139977344, 0.0139475904, 0.0139067040, 0.0138963680, 0.0139392000", \
                           "0.0140088800, 0.0139776512, 0.0139333344, 0.0138829504, 0.0138421440, 0.0138319680, 0.0138752000", \
                           "0.0142835200, 0.0142424512, 0.0141815744, 0.0141097504, 0.0140467840, 0.0140155680, 0.0140384000", \
                           "0.0149243200, 0.0148614912, 0.0147646144, 0.0146463904, 0.0145374240, 0.0144619680, 0.0144368000", \
                           "0.0160160000, 0.0159253312, 0.0157789344, 0.0155852704, 0.0153925440, 0.0152350880, 0.0151216000", \
                           "0.0186343200, 0.0185004512, 0.0182754944, 0.0179558304, 0.0175932640, 0.0172358080, 0.0168896000");
                }
            }
            timing () {
                related_pin : "S";
                timing_sense : "negative_unate";
                timing_type : "clear";
                cell_fall ("delay_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.1616462000, 0.2513671000, 2.2462990000, 2.2571120000, 2.2762130000, 2.3495640000, 2.5099490000", \
                           "0.1569222000, 0.2443062000, 2.2381800000, 2.2498390000, 2.2696900000, 2.3434000000, 2.5039170000", \
                           "0.1524267000, 0.2367162000, 2.2397570000, 2.2568590000, 2.2804530000, 2.3551920000, 2.5155550000", \
                           "0.1714128000, 0.3116015000, 2.4283750000, 2.4757800000, 2.5207680000, 2.6012160000, 2.7586820000", \
                           "0.3092549000, 2.8424970000, 2.9368210000, 3.0346550000, 3.1349330000, 3.2499370000, 3.4132840000", \
                           "3.5857220000, 3.6839400000, 3.8192980000, 3.9802430000, 4.1623370000, 4.3524020000, 4.5545970000", \
                           "5.1236050000, 5.2339170000, 5.4033910000, 5.6352240000, 5.9186970000, 6.2173590000, 6.5079330000");
                }
                fall_transition ("delay_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("2.1847100000, 2.2125790000, 2.2200200000, 2.1483550000, 0.3492128000, 0.4007401000, 0.5515814000", \
                           "2.1803940000, 2.2083950000, 2.2164680000, 2.1463450000, 0.3497656000, 0.4008558000, 0.5516033000", \
                           "2.1806810000, 2.2103080000, 2.2223100000, 2.1575110000, 0.3479128000, 0.4001799000, 0.5513579000", \
                           "2.3291970000, 2.3690270000, 2.3988650000, 2.3451410000, 0.3228359000, 0.3915910000, 0.5485164000", \
                           "2.7670120000, 2.8233820000, 2.8740090000, 2.7383490000, 0.3023034000, 0.3793835000, 0.5430528000", \
                           "3.5637810000, 3.6300970000, 3.6631490000, 0.2725323000, 0.2972626000, 0.3730857000, 0.5380953000", \
                           "0.2630508000, 0.2646843000, 0.2663420000, 0.2710958000, 0.2962031000, 0.3714408000, 0.5353941000");
                }
            }
            timing () {
                related_pin : "R";
                timing_sense : "positive_unate";
                timing_type : "preset";
                cell_rise ("delay_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("1.1579630000, 1.2051650000, 1.2904070000, 1.4283800000, 1.6227770000, 1.8541170000, 2.1648620000", \
                           "1.1517990000, 1.1989340000, 1.2840520000, 1.4218150000, 1.6159140000, 1.8469470000, 2.1576310000", \
                           "1.1499020000, 1.1970190000, 1.2821030000, 1.4198210000, 1.6139040000, 1.8449530000, 2.1556490000", \
                           "1.2433120000, 1.2921990000, 1.3806140000, 1.5241080000, 1.7273290000, 1.9686660000, 2.2818030000", \
                           "1.4964590000, 1.5509850000, 1.6507890000, 1.8157220000, 2.0522490000, 2.3284030000, 2.6505990000", \
                           "1.9632780000, 2.0306670000, 2.1551530000, 2.3627210000, 2.6599610000, 2.9965030000, 3.3377330000", \
                           "3.0753680000, 3.1578970000, 3.3118210000, 3.5703340000, 3.9407870000, 4.3524430000, 4.7232400000");
                }
                rise_transition ("delay_template_7x7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0010849600, 0.0023542700, 0.0051085700, 0.0110852000, 0.0240539000, 0.0521950000");
                    values("0.2917019000, 0.3198811000, 0.3664979000, 0.4291596000, 0.4890744000, 0.5539393000, 0.8370870000", \
                           "0.2911907000, 0.3193358000, 0.3658889000, 0.4284619000, 0.4883151000, 0.5533698000, 0.8369006000", \
                           "0.2911660000, 0.3193037000, 0.3658498000, 0.4283978000, 0.4882410000, 0.5533155000, 0.8368803000", \
                           "0.3064245000, 0.3355428000, 0.3839301000, 0.4494444000, 0.5118310000, 0.5715687000, 0.8429312000", \
                           "0.3540223000, 0.3878026000, 0.4454070000, 0.5249973000, 0.5968400000, 0.6358057000, 0.8645936000", \
                           "0.4845344000, 0.5245105000, 0.5935575000, 0.6880591000, 0.7622307000, 0.7566399000, 0.9077376000", \
                           "0.7284880000, 0.7689044000, 0.8403565000, 0.9381573000, 1.0012120000, 0.9331923000, 0.9767161000");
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
        cell_leakage_power : 0.0000000555;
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
