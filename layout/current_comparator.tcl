# current_comparator layout, written by arrhythmic_sizer
if {[file tail [pwd]] ne "magic"} {
    puts stderr "run this script from build/magic"
    exit 1
}
set root [file normalize ../..]
drc off
load current_comparator
box values 0 0 0 0

box values 8.140um 6.170um 8.140um 6.170um
set params [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set params w 3.9
dict set params l 3.9
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 clp_0 {*}$params
box values 18.220um 5.760um 18.220um 5.760um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 4
dict set params l 0.5
dict set params nf 2
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mdbp {*}$params
box values 21.050um 5.760um 21.050um 5.760um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 4
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mebp {*}$params
box values 26.400um 5.760um 26.400um 5.760um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 4
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mdap {*}$params
box values 28.080um 5.760um 28.080um 5.760um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 2
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 meap {*}$params
box values 32.740um 5.760um 32.740um 5.760um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 2
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mean {*}$params
select cell mean
sideways
select clear
box values 34.420um 5.760um 34.420um 5.760um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 4
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mdan {*}$params
select cell mdan
sideways
select clear
box values 39.410um 5.760um 39.410um 5.760um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 4
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mebn {*}$params
select cell mebn
sideways
select clear
box values 41.450um 5.760um 41.450um 5.760um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 4
dict set params l 0.5
dict set params nf 2
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mdbn {*}$params
select cell mdbn
sideways
select clear
box values 48.000um 6.170um 48.000um 6.170um
set params [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set params w 3.9
dict set params l 3.9
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 cln_0 {*}$params
select cell cln_0
sideways
select clear
box values 8.980um 16.200um 8.980um 16.200um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5.3333
dict set params l 1
dict set params nf 6
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mspp {*}$params
box values 17.970um 16.200um 17.970um 16.200um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 2
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mwpp {*}$params
box values 23.320um 16.200um 23.320um 16.200um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 1
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mwnp {*}$params
box values 25.000um 16.200um 25.000um 16.200um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5.3333
dict set params l 1
dict set params nf 3
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 msnp {*}$params
box values 32.740um 16.200um 32.740um 16.200um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5.3333
dict set params l 1
dict set params nf 3
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 msnn {*}$params
select cell msnn
sideways
select clear
box values 37.500um 16.200um 37.500um 16.200um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 1
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mwnn {*}$params
select cell mwnn
sideways
select clear
box values 42.490um 16.200um 42.490um 16.200um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 2
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mwpn {*}$params
select cell mwpn
sideways
select clear
box values 44.530um 16.200um 44.530um 16.200um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5.3333
dict set params l 1
dict set params nf 6
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mspn {*}$params
select cell mspn
sideways
select clear
box values 14.500um 28.120um 14.500um 28.120um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 4
dict set params l 0.5
dict set params nf 2
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mfpp {*}$params
box values 17.330um 28.120um 17.330um 28.120um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 2
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mlap {*}$params
box values 19.370um 28.120um 19.370um 28.120um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 2
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mlbp {*}$params
box values 24.720um 28.120um 24.720um 28.120um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 4
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mfnp {*}$params
box values 26.400um 28.120um 26.400um 28.120um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 1
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mlcp {*}$params
box values 28.080um 28.120um 28.080um 28.120um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 1
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mldp {*}$params
box values 32.740um 28.120um 32.740um 28.120um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 1
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mldn {*}$params
select cell mldn
sideways
select clear
box values 34.420um 28.120um 34.420um 28.120um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 1
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mlcn {*}$params
select cell mlcn
sideways
select clear
box values 36.100um 28.120um 36.100um 28.120um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 4
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mfnn {*}$params
select cell mfnn
sideways
select clear
box values 41.090um 28.120um 41.090um 28.120um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 2
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mlbn {*}$params
select cell mlbn
sideways
select clear
box values 43.130um 28.120um 43.130um 28.120um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 2
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mlan {*}$params
select cell mlan
sideways
select clear
box values 45.170um 28.120um 45.170um 28.120um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 4
dict set params l 0.5
dict set params nf 2
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mfpn {*}$params
select cell mfpn
sideways
select clear
box values 21.050um 38.710um 21.050um 38.710um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 0.42
dict set params l 1
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mtnp {*}$params
box values 26.210um 38.710um 26.210um 38.710um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 0.63
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 inputs_dummy0 {*}$params
box values 27.890um 38.710um 27.890um 38.710um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 0.63
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 miap_0 {*}$params
box values 29.570um 38.710um 29.570um 38.710um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 0.63
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mian_0 {*}$params
box values 31.250um 38.710um 31.250um 38.710um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 0.63
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mian_1 {*}$params
select cell mian_1
sideways
select clear
box values 32.930um 38.710um 32.930um 38.710um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 0.63
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 miap_1 {*}$params
select cell miap_1
sideways
select clear
box values 34.610um 38.710um 34.610um 38.710um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 0.63
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 inputs_dummy1 {*}$params
select cell inputs_dummy1
sideways
select clear
box values 39.270um 38.710um 39.270um 38.710um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 0.42
dict set params l 1
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mtnn {*}$params
select cell mtnn
sideways
select clear
box values 18.950um 46.150um 18.950um 46.150um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 0.42
dict set params l 1
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mtpp {*}$params
box values 25.130um 46.150um 25.130um 46.150um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 1.8
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 inverters_dummy0 {*}$params
box values 27.170um 46.150um 27.170um 46.150um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 1.8
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mibp_0 {*}$params
box values 29.210um 46.150um 29.210um 46.150um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 1.8
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mibn_0 {*}$params
box values 31.250um 46.150um 31.250um 46.150um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 1.8
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mibn_1 {*}$params
select cell mibn_1
sideways
select clear
box values 33.290um 46.150um 33.290um 46.150um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 1.8
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mibp_1 {*}$params
select cell mibp_1
sideways
select clear
box values 35.330um 46.150um 35.330um 46.150um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 1.8
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 inverters_dummy1 {*}$params
select cell inverters_dummy1
sideways
select clear
box values 41.010um 46.150um 41.010um 46.150um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 0.42
dict set params l 1
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mtpn {*}$params
select cell mtpn
sideways
select clear
box values 3.280um 56.840um 3.280um 56.840um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mbk_0 {*}$params
box values 8.460um 56.840um 8.460um 56.840um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 4
dict set params l 2
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 moa {*}$params
box values 11.640um 56.840um 11.640um 56.840um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 2
dict set params l 1
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mbn {*}$params
box values 16.800um 56.840um 16.800um 56.840um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mirror_dummy0 {*}$params
box values 21.980um 56.840um 21.980um 56.840um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mbi_0 {*}$params
box values 27.160um 56.840um 27.160um 56.840um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 3.75
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mhp_0 {*}$params
box values 32.340um 56.840um 32.340um 56.840um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 3.75
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mhn_0 {*}$params
select cell mhn_0
sideways
select clear
box values 37.520um 56.840um 37.520um 56.840um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mbc_0 {*}$params
select cell mbc_0
sideways
select clear
box values 42.700um 56.840um 42.700um 56.840um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mirror_dummy1 {*}$params
select cell mirror_dummy1
sideways
select clear
box values 50.860um 56.840um 50.860um 56.840um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mot_0 {*}$params
box values 56.040um 56.840um 56.040um 56.840um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 4
dict set params l 2
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mob {*}$params
box values 14.320um 70.030um 14.320um 70.030um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 4
dict set params l 1
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mbp {*}$params
box values 16.860um 70.030um 16.860um 70.030um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 4
dict set params l 1
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mbq {*}$params
box values 19.400um 70.030um 19.400um 70.030um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 4
dict set params l 6
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mcb {*}$params
box values 26.940um 70.030um 26.940um 70.030um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 2
dict set params l 1
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mua {*}$params
box values 29.480um 70.030um 29.480um 70.030um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 2
dict set params l 1
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mub {*}$params
box values 32.020um 70.030um 32.020um 70.030um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 4
dict set params l 1
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mfa {*}$params
box values 34.560um 70.030um 34.560um 70.030um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 4
dict set params l 1
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mfb {*}$params
box values 37.100um 70.030um 37.100um 70.030um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 4
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 moc {*}$params
box values 42.640um 70.030um 42.640um 70.030um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 4
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mod {*}$params
box values 17.870um 81.080um 17.870um 81.080um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 4
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mswp {*}$params
box values 23.550um 81.080um 23.550um 81.080um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 4
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 cascodes_dummy0 {*}$params
box values 25.590um 81.080um 25.590um 81.080um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 4
dict set params l 0.5
dict set params nf 2
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mcs_0 {*}$params
box values 28.420um 81.080um 28.420um 81.080um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 4
dict set params l 0.5
dict set params nf 2
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mcd_0 {*}$params
box values 31.250um 81.080um 31.250um 81.080um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 4
dict set params l 0.5
dict set params nf 2
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mcd_1 {*}$params
select cell mcd_1
sideways
select clear
box values 34.080um 81.080um 34.080um 81.080um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 4
dict set params l 0.5
dict set params nf 2
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mcs_1 {*}$params
select cell mcs_1
sideways
select clear
box values 36.910um 81.080um 36.910um 81.080um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 4
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 cascodes_dummy1 {*}$params
select cell cascodes_dummy1
sideways
select clear
box values 42.590um 81.080um 42.590um 81.080um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 4
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mswn {*}$params
select cell mswn
sideways
select clear
box values 6.050um 90.750um 6.050um 90.750um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 source_dummy0 {*}$params
box values 11.590um 90.750um 11.590um 90.750um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 2
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mds_0 {*}$params
box values 21.420um 90.750um 21.420um 90.750um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 2
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mpd_0 {*}$params
box values 31.250um 90.750um 31.250um 90.750um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 2
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mds_1 {*}$params
box values 41.080um 90.750um 41.080um 90.750um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 2
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mpd_1 {*}$params
box values 50.910um 90.750um 50.910um 90.750um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 source_dummy1 {*}$params
box values 6.050um 99.840um 6.050um 99.840um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 source_dummy2 {*}$params
box values 11.590um 99.840um 11.590um 99.840um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 2
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mpd_2 {*}$params
box values 21.420um 99.840um 21.420um 99.840um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 2
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mds_2 {*}$params
box values 31.250um 99.840um 31.250um 99.840um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 2
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mpd_3 {*}$params
box values 41.080um 99.840um 41.080um 99.840um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 2
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mds_3 {*}$params
box values 50.910um 99.840um 50.910um 99.840um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 source_dummy3 {*}$params
box values 5.350um 112.350um 5.350um 112.350um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 sinks_dummy0 {*}$params
box values 10.530um 112.350um 10.530um 112.350um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mr_0 {*}$params
box values 15.710um 112.350um 15.710um 112.350um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mkp_0 {*}$params
box values 20.890um 112.350um 20.890um 112.350um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mkn_0 {*}$params
box values 26.070um 112.350um 26.070um 112.350um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mr_1 {*}$params
box values 31.250um 112.350um 31.250um 112.350um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mr_2 {*}$params
box values 36.430um 112.350um 36.430um 112.350um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mkp_1 {*}$params
box values 41.610um 112.350um 41.610um 112.350um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mkn_1 {*}$params
box values 46.790um 112.350um 46.790um 112.350um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mr_3 {*}$params
box values 51.970um 112.350um 51.970um 112.350um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 sinks_dummy1 {*}$params
box values 5.350um 123.040um 5.350um 123.040um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 sinks_dummy2 {*}$params
box values 10.530um 123.040um 10.530um 123.040um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mr_4 {*}$params
box values 15.710um 123.040um 15.710um 123.040um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mkn_2 {*}$params
box values 20.890um 123.040um 20.890um 123.040um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mkp_2 {*}$params
box values 26.070um 123.040um 26.070um 123.040um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mr_5 {*}$params
box values 31.250um 123.040um 31.250um 123.040um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mr_6 {*}$params
box values 36.430um 123.040um 36.430um 123.040um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mkn_3 {*}$params
box values 41.610um 123.040um 41.610um 123.040um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mkp_3 {*}$params
box values 46.790um 123.040um 46.790um 123.040um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mr_7 {*}$params
box values 51.970um 123.040um 51.970um 123.040um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 sinks_dummy3 {*}$params
box values 4.115um 133.930um 4.115um 133.930um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 chains_dummy0 {*}$params
box values 6.125um 133.930um 6.125um 133.930um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rkp_0 {*}$params
box values 8.135um 133.930um 8.135um 133.930um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rkn_0 {*}$params
box values 10.145um 133.930um 10.145um 133.930um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rr_0 {*}$params
box values 12.155um 133.930um 12.155um 133.930um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rkp_1 {*}$params
box values 14.165um 133.930um 14.165um 133.930um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rkn_1 {*}$params
box values 16.175um 133.930um 16.175um 133.930um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rkp_2 {*}$params
box values 18.185um 133.930um 18.185um 133.930um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rkn_2 {*}$params
box values 20.195um 133.930um 20.195um 133.930um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rkp_3 {*}$params
box values 22.205um 133.930um 22.205um 133.930um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rkn_3 {*}$params
box values 24.215um 133.930um 24.215um 133.930um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rr_1 {*}$params
box values 26.225um 133.930um 26.225um 133.930um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rkp_4 {*}$params
box values 28.235um 133.930um 28.235um 133.930um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rkn_4 {*}$params
box values 30.245um 133.930um 30.245um 133.930um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rr_2 {*}$params
box values 32.255um 133.930um 32.255um 133.930um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rkn_5 {*}$params
box values 34.265um 133.930um 34.265um 133.930um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rkp_5 {*}$params
box values 36.275um 133.930um 36.275um 133.930um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rr_3 {*}$params
box values 38.285um 133.930um 38.285um 133.930um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rkn_6 {*}$params
box values 40.295um 133.930um 40.295um 133.930um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rkp_6 {*}$params
box values 42.305um 133.930um 42.305um 133.930um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rkn_7 {*}$params
box values 44.315um 133.930um 44.315um 133.930um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rkp_7 {*}$params
box values 46.325um 133.930um 46.325um 133.930um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rkn_8 {*}$params
box values 48.335um 133.930um 48.335um 133.930um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rkp_8 {*}$params
box values 50.345um 133.930um 50.345um 133.930um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rr_4 {*}$params
box values 52.355um 133.930um 52.355um 133.930um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rkn_9 {*}$params
box values 54.365um 133.930um 54.365um 133.930um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rkp_9 {*}$params
box values 56.375um 133.930um 56.375um 133.930um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 chains_dummy1 {*}$params

box values 41.470um 87.010um 45.150um 89.630um
paint nwell
box values 22.430um 87.010um 39.470um 89.630um
paint nwell
box values 39.470um 79.960um 41.470um 87.010um
paint nwell
box values 16.750um 87.010um 20.430um 89.630um
paint nwell
box values 20.430um 79.960um 22.430um 87.010um
paint nwell
box values 37.890um 45.030um 39.890um 48.500um
paint nwell
box values 22.010um 45.030um 24.010um 48.500um
paint nwell
box values 4.930um 89.630um 56.970um 106.770um
paint nwell
box values 41.470um 79.960um 45.150um 87.010um
paint nwell
box values 22.430um 79.960um 39.470um 87.010um
paint nwell
box values 16.750um 79.960um 20.430um 87.010um
paint nwell
box values 13.200um 68.910um 48.700um 75.960um
paint nwell
box values 39.890um 45.030um 44.070um 48.500um
paint nwell
box values 24.010um 45.030um 37.890um 49.880um
paint nwell
box values 17.830um 45.030um 22.010um 48.500um
paint nwell
box values 39.970um 27.000um 48.520um 34.050um
paint nwell
box values 13.380um 27.000um 21.930um 34.050um
paint nwell
box values 41.370um 15.080um 54.040um 23.460um
paint nwell
box values 7.860um 15.080um 20.530um 23.460um
paint nwell
box values 38.290um 4.640um 44.800um 11.690um
paint nwell
box values 17.100um 4.640um 23.610um 11.690um
paint nwell
box values 17.430um 4.970um 23.280um 5.260um
paint mvnsd
box values 17.430um 11.070um 23.280um 11.360um
paint mvnsd
box values 17.430um 4.970um 17.720um 11.360um
paint mvnsd
box values 22.990um 4.970um 23.280um 11.360um
paint mvnsd
box values 17.490um 5.030um 23.220um 5.200um
paint li
box values 17.490um 11.130um 23.220um 11.300um
paint li
box values 17.490um 5.030um 17.660um 11.300um
paint li
box values 23.050um 5.030um 23.220um 11.300um
paint li
box values 17.430um 4.970um 17.720um 5.260um
paint li
box values 17.460um 4.970um 17.690um 5.260um
paint m1
box values 22.990um 4.970um 23.280um 5.260um
paint li
box values 23.020um 4.970um 23.250um 5.260um
paint m1
box values 25.610um 4.970um 29.950um 5.260um
paint mvpsd
box values 25.610um 10.830um 29.950um 11.120um
paint mvpsd
box values 25.610um 4.970um 25.900um 11.120um
paint mvpsd
box values 29.660um 4.970um 29.950um 11.120um
paint mvpsd
box values 25.670um 5.030um 29.890um 5.200um
paint li
box values 25.670um 10.890um 29.890um 11.060um
paint li
box values 25.670um 5.030um 25.840um 11.060um
paint li
box values 29.720um 5.030um 29.890um 11.060um
paint li
box values 25.610um 4.970um 25.900um 5.260um
paint li
box values 25.640um 4.970um 25.870um 5.260um
paint m1
box values 29.660um 4.970um 29.950um 5.260um
paint li
box values 29.690um 4.970um 29.920um 5.260um
paint m1
box values 31.950um 4.970um 36.290um 5.260um
paint mvpsd
box values 31.950um 10.830um 36.290um 11.120um
paint mvpsd
box values 31.950um 4.970um 32.240um 11.120um
paint mvpsd
box values 36.000um 4.970um 36.290um 11.120um
paint mvpsd
box values 32.010um 5.030um 36.230um 5.200um
paint li
box values 32.010um 10.890um 36.230um 11.060um
paint li
box values 32.010um 5.030um 32.180um 11.060um
paint li
box values 36.060um 5.030um 36.230um 11.060um
paint li
box values 31.950um 4.970um 32.240um 5.260um
paint li
box values 31.980um 4.970um 32.210um 5.260um
paint m1
box values 36.000um 4.970um 36.290um 5.260um
paint li
box values 36.030um 4.970um 36.260um 5.260um
paint m1
box values 38.620um 4.970um 44.470um 5.260um
paint mvnsd
box values 38.620um 11.070um 44.470um 11.360um
paint mvnsd
box values 38.620um 4.970um 38.910um 11.360um
paint mvnsd
box values 44.180um 4.970um 44.470um 11.360um
paint mvnsd
box values 38.680um 5.030um 44.410um 5.200um
paint li
box values 38.680um 11.130um 44.410um 11.300um
paint li
box values 38.680um 5.030um 38.850um 11.300um
paint li
box values 44.240um 5.030um 44.410um 11.300um
paint li
box values 38.620um 4.970um 38.910um 5.260um
paint li
box values 38.650um 4.970um 38.880um 5.260um
paint m1
box values 44.180um 4.970um 44.470um 5.260um
paint li
box values 44.210um 4.970um 44.440um 5.260um
paint m1
box values 8.190um 15.410um 20.200um 15.700um
paint mvnsd
box values 8.190um 22.840um 20.200um 23.130um
paint mvnsd
box values 8.190um 15.410um 8.480um 23.130um
paint mvnsd
box values 19.910um 15.410um 20.200um 23.130um
paint mvnsd
box values 8.250um 15.470um 20.140um 15.640um
paint li
box values 8.250um 22.900um 20.140um 23.070um
paint li
box values 8.250um 15.470um 8.420um 23.070um
paint li
box values 19.970um 15.470um 20.140um 23.070um
paint li
box values 8.190um 15.410um 8.480um 15.700um
paint li
box values 8.220um 15.410um 8.450um 15.700um
paint m1
box values 19.910um 15.410um 20.200um 15.700um
paint li
box values 19.940um 15.410um 20.170um 15.700um
paint m1
box values 22.530um 15.410um 29.950um 15.700um
paint mvpsd
box values 22.530um 22.600um 29.950um 22.890um
paint mvpsd
box values 22.530um 15.410um 22.820um 22.890um
paint mvpsd
box values 29.660um 15.410um 29.950um 22.890um
paint mvpsd
box values 22.590um 15.470um 29.890um 15.640um
paint li
box values 22.590um 22.660um 29.890um 22.830um
paint li
box values 22.590um 15.470um 22.760um 22.830um
paint li
box values 29.720um 15.470um 29.890um 22.830um
paint li
box values 22.530um 15.410um 22.820um 15.700um
paint li
box values 22.560um 15.410um 22.790um 15.700um
paint m1
box values 29.660um 15.410um 29.950um 15.700um
paint li
box values 29.690um 15.410um 29.920um 15.700um
paint m1
box values 31.950um 15.410um 39.370um 15.700um
paint mvpsd
box values 31.950um 22.600um 39.370um 22.890um
paint mvpsd
box values 31.950um 15.410um 32.240um 22.890um
paint mvpsd
box values 39.080um 15.410um 39.370um 22.890um
paint mvpsd
box values 32.010um 15.470um 39.310um 15.640um
paint li
box values 32.010um 22.660um 39.310um 22.830um
paint li
box values 32.010um 15.470um 32.180um 22.830um
paint li
box values 39.140um 15.470um 39.310um 22.830um
paint li
box values 31.950um 15.410um 32.240um 15.700um
paint li
box values 31.980um 15.410um 32.210um 15.700um
paint m1
box values 39.080um 15.410um 39.370um 15.700um
paint li
box values 39.110um 15.410um 39.340um 15.700um
paint m1
box values 41.700um 15.410um 53.710um 15.700um
paint mvnsd
box values 41.700um 22.840um 53.710um 23.130um
paint mvnsd
box values 41.700um 15.410um 41.990um 23.130um
paint mvnsd
box values 53.420um 15.410um 53.710um 23.130um
paint mvnsd
box values 41.760um 15.470um 53.650um 15.640um
paint li
box values 41.760um 22.900um 53.650um 23.070um
paint li
box values 41.760um 15.470um 41.930um 23.070um
paint li
box values 53.480um 15.470um 53.650um 23.070um
paint li
box values 41.700um 15.410um 41.990um 15.700um
paint li
box values 41.730um 15.410um 41.960um 15.700um
paint m1
box values 53.420um 15.410um 53.710um 15.700um
paint li
box values 53.450um 15.410um 53.680um 15.700um
paint m1
box values 13.710um 27.330um 21.600um 27.620um
paint mvnsd
box values 13.710um 33.430um 21.600um 33.720um
paint mvnsd
box values 13.710um 27.330um 14.000um 33.720um
paint mvnsd
box values 21.310um 27.330um 21.600um 33.720um
paint mvnsd
box values 13.770um 27.390um 21.540um 27.560um
paint li
box values 13.770um 33.490um 21.540um 33.660um
paint li
box values 13.770um 27.390um 13.940um 33.660um
paint li
box values 21.370um 27.390um 21.540um 33.660um
paint li
box values 13.710um 27.330um 14.000um 27.620um
paint li
box values 13.740um 27.330um 13.970um 27.620um
paint m1
box values 21.310um 27.330um 21.600um 27.620um
paint li
box values 21.340um 27.330um 21.570um 27.620um
paint m1
box values 23.930um 27.330um 29.950um 27.620um
paint mvpsd
box values 23.930um 33.190um 29.950um 33.480um
paint mvpsd
box values 23.930um 27.330um 24.220um 33.480um
paint mvpsd
box values 29.660um 27.330um 29.950um 33.480um
paint mvpsd
box values 23.990um 27.390um 29.890um 27.560um
paint li
box values 23.990um 33.250um 29.890um 33.420um
paint li
box values 23.990um 27.390um 24.160um 33.420um
paint li
box values 29.720um 27.390um 29.890um 33.420um
paint li
box values 23.930um 27.330um 24.220um 27.620um
paint li
box values 23.960um 27.330um 24.190um 27.620um
paint m1
box values 29.660um 27.330um 29.950um 27.620um
paint li
box values 29.690um 27.330um 29.920um 27.620um
paint m1
box values 31.950um 27.330um 37.970um 27.620um
paint mvpsd
box values 31.950um 33.190um 37.970um 33.480um
paint mvpsd
box values 31.950um 27.330um 32.240um 33.480um
paint mvpsd
box values 37.680um 27.330um 37.970um 33.480um
paint mvpsd
box values 32.010um 27.390um 37.910um 27.560um
paint li
box values 32.010um 33.250um 37.910um 33.420um
paint li
box values 32.010um 27.390um 32.180um 33.420um
paint li
box values 37.740um 27.390um 37.910um 33.420um
paint li
box values 31.950um 27.330um 32.240um 27.620um
paint li
box values 31.980um 27.330um 32.210um 27.620um
paint m1
box values 37.680um 27.330um 37.970um 27.620um
paint li
box values 37.710um 27.330um 37.940um 27.620um
paint m1
box values 40.300um 27.330um 48.190um 27.620um
paint mvnsd
box values 40.300um 33.430um 48.190um 33.720um
paint mvnsd
box values 40.300um 27.330um 40.590um 33.720um
paint mvnsd
box values 47.900um 27.330um 48.190um 33.720um
paint mvnsd
box values 40.360um 27.390um 48.130um 27.560um
paint li
box values 40.360um 33.490um 48.130um 33.660um
paint li
box values 40.360um 27.390um 40.530um 33.660um
paint li
box values 47.960um 27.390um 48.130um 33.660um
paint li
box values 40.300um 27.330um 40.590um 27.620um
paint li
box values 40.330um 27.330um 40.560um 27.620um
paint m1
box values 47.900um 27.330um 48.190um 27.620um
paint li
box values 47.930um 27.330um 48.160um 27.620um
paint m1
box values 20.260um 37.920um 23.420um 38.210um
paint mvpsd
box values 20.260um 40.200um 23.420um 40.490um
paint mvpsd
box values 20.260um 37.920um 20.550um 40.490um
paint mvpsd
box values 23.130um 37.920um 23.420um 40.490um
paint mvpsd
box values 20.320um 37.980um 23.360um 38.150um
paint li
box values 20.320um 40.260um 23.360um 40.430um
paint li
box values 20.320um 37.980um 20.490um 40.430um
paint li
box values 23.190um 37.980um 23.360um 40.430um
paint li
box values 20.260um 37.920um 20.550um 38.210um
paint li
box values 20.290um 37.920um 20.520um 38.210um
paint m1
box values 23.130um 37.920um 23.420um 38.210um
paint li
box values 23.160um 37.920um 23.390um 38.210um
paint m1
box values 25.420um 37.920um 36.480um 38.210um
paint mvpsd
box values 25.420um 40.410um 36.480um 40.700um
paint mvpsd
box values 25.420um 37.920um 25.710um 40.700um
paint mvpsd
box values 36.190um 37.920um 36.480um 40.700um
paint mvpsd
box values 25.480um 37.980um 36.420um 38.150um
paint li
box values 25.480um 40.470um 36.420um 40.640um
paint li
box values 25.480um 37.980um 25.650um 40.640um
paint li
box values 36.250um 37.980um 36.420um 40.640um
paint li
box values 25.420um 37.920um 25.710um 38.210um
paint li
box values 25.450um 37.920um 25.680um 38.210um
paint m1
box values 36.190um 37.920um 36.480um 38.210um
paint li
box values 36.220um 37.920um 36.450um 38.210um
paint m1
box values 38.480um 37.920um 41.640um 38.210um
paint mvpsd
box values 38.480um 40.200um 41.640um 40.490um
paint mvpsd
box values 38.480um 37.920um 38.770um 40.490um
paint mvpsd
box values 41.350um 37.920um 41.640um 40.490um
paint mvpsd
box values 38.540um 37.980um 41.580um 38.150um
paint li
box values 38.540um 40.260um 41.580um 40.430um
paint li
box values 38.540um 37.980um 38.710um 40.430um
paint li
box values 41.410um 37.980um 41.580um 40.430um
paint li
box values 38.480um 37.920um 38.770um 38.210um
paint li
box values 38.510um 37.920um 38.740um 38.210um
paint m1
box values 41.350um 37.920um 41.640um 38.210um
paint li
box values 41.380um 37.920um 41.610um 38.210um
paint m1
box values 18.160um 45.360um 21.680um 45.650um
paint mvnsd
box values 18.160um 47.880um 21.680um 48.170um
paint mvnsd
box values 18.160um 45.360um 18.450um 48.170um
paint mvnsd
box values 21.390um 45.360um 21.680um 48.170um
paint mvnsd
box values 18.220um 45.420um 21.620um 45.590um
paint li
box values 18.220um 47.940um 21.620um 48.110um
paint li
box values 18.220um 45.420um 18.390um 48.110um
paint li
box values 21.450um 45.420um 21.620um 48.110um
paint li
box values 18.160um 45.360um 18.450um 45.650um
paint li
box values 18.190um 45.360um 18.420um 45.650um
paint m1
box values 21.390um 45.360um 21.680um 45.650um
paint li
box values 21.420um 45.360um 21.650um 45.650um
paint m1
box values 24.340um 45.360um 37.560um 45.650um
paint mvnsd
box values 24.340um 49.260um 37.560um 49.550um
paint mvnsd
box values 24.340um 45.360um 24.630um 49.550um
paint mvnsd
box values 37.270um 45.360um 37.560um 49.550um
paint mvnsd
box values 24.400um 45.420um 37.500um 45.590um
paint li
box values 24.400um 49.320um 37.500um 49.490um
paint li
box values 24.400um 45.420um 24.570um 49.490um
paint li
box values 37.330um 45.420um 37.500um 49.490um
paint li
box values 24.340um 45.360um 24.630um 45.650um
paint li
box values 24.370um 45.360um 24.600um 45.650um
paint m1
box values 37.270um 45.360um 37.560um 45.650um
paint li
box values 37.300um 45.360um 37.530um 45.650um
paint m1
box values 40.220um 45.360um 43.740um 45.650um
paint mvnsd
box values 40.220um 47.880um 43.740um 48.170um
paint mvnsd
box values 40.220um 45.360um 40.510um 48.170um
paint mvnsd
box values 43.450um 45.360um 43.740um 48.170um
paint mvnsd
box values 40.280um 45.420um 43.680um 45.590um
paint li
box values 40.280um 47.940um 43.680um 48.110um
paint li
box values 40.280um 45.420um 40.450um 48.110um
paint li
box values 43.510um 45.420um 43.680um 48.110um
paint li
box values 40.220um 45.360um 40.510um 45.650um
paint li
box values 40.250um 45.360um 40.480um 45.650um
paint m1
box values 43.450um 45.360um 43.740um 45.650um
paint li
box values 43.480um 45.360um 43.710um 45.650um
paint m1
box values 2.490um 56.050um 14.010um 56.340um
paint mvpsd
box values 2.490um 62.910um 14.010um 63.200um
paint mvpsd
box values 2.490um 56.050um 2.780um 63.200um
paint mvpsd
box values 13.720um 56.050um 14.010um 63.200um
paint mvpsd
box values 2.550um 56.110um 13.950um 56.280um
paint li
box values 2.550um 62.970um 13.950um 63.140um
paint li
box values 2.550um 56.110um 2.720um 63.140um
paint li
box values 13.780um 56.110um 13.950um 63.140um
paint li
box values 2.490um 56.050um 2.780um 56.340um
paint li
box values 2.520um 56.050um 2.750um 56.340um
paint m1
box values 13.720um 56.050um 14.010um 56.340um
paint li
box values 13.750um 56.050um 13.980um 56.340um
paint m1
box values 16.010um 56.050um 48.070um 56.340um
paint mvpsd
box values 16.010um 62.910um 48.070um 63.200um
paint mvpsd
box values 16.010um 56.050um 16.300um 63.200um
paint mvpsd
box values 47.780um 56.050um 48.070um 63.200um
paint mvpsd
box values 16.070um 56.110um 48.010um 56.280um
paint li
box values 16.070um 62.970um 48.010um 63.140um
paint li
box values 16.070um 56.110um 16.240um 63.140um
paint li
box values 47.840um 56.110um 48.010um 63.140um
paint li
box values 16.010um 56.050um 16.300um 56.340um
paint li
box values 16.040um 56.050um 16.270um 56.340um
paint m1
box values 47.780um 56.050um 48.070um 56.340um
paint li
box values 47.810um 56.050um 48.040um 56.340um
paint m1
box values 50.070um 56.050um 59.410um 56.340um
paint mvpsd
box values 50.070um 62.910um 59.410um 63.200um
paint mvpsd
box values 50.070um 56.050um 50.360um 63.200um
paint mvpsd
box values 59.120um 56.050um 59.410um 63.200um
paint mvpsd
box values 50.130um 56.110um 59.350um 56.280um
paint li
box values 50.130um 62.970um 59.350um 63.140um
paint li
box values 50.130um 56.110um 50.300um 63.140um
paint li
box values 59.180um 56.110um 59.350um 63.140um
paint li
box values 50.070um 56.050um 50.360um 56.340um
paint li
box values 50.100um 56.050um 50.330um 56.340um
paint m1
box values 59.120um 56.050um 59.410um 56.340um
paint li
box values 59.150um 56.050um 59.380um 56.340um
paint m1
box values 13.530um 69.240um 48.370um 69.530um
paint mvnsd
box values 13.530um 75.340um 48.370um 75.630um
paint mvnsd
box values 13.530um 69.240um 13.820um 75.630um
paint mvnsd
box values 48.080um 69.240um 48.370um 75.630um
paint mvnsd
box values 13.590um 69.300um 48.310um 69.470um
paint li
box values 13.590um 75.400um 48.310um 75.570um
paint li
box values 13.590um 69.300um 13.760um 75.570um
paint li
box values 48.140um 69.300um 48.310um 75.570um
paint li
box values 13.530um 69.240um 13.820um 69.530um
paint li
box values 13.560um 69.240um 13.790um 69.530um
paint m1
box values 48.080um 69.240um 48.370um 69.530um
paint li
box values 48.110um 69.240um 48.340um 69.530um
paint m1
box values 17.080um 80.290um 20.100um 80.580um
paint mvnsd
box values 17.080um 86.390um 20.100um 86.680um
paint mvnsd
box values 17.080um 80.290um 17.370um 86.680um
paint mvnsd
box values 19.810um 80.290um 20.100um 86.680um
paint mvnsd
box values 17.140um 80.350um 20.040um 80.520um
paint li
box values 17.140um 86.450um 20.040um 86.620um
paint li
box values 17.140um 80.350um 17.310um 86.620um
paint li
box values 19.870um 80.350um 20.040um 86.620um
paint li
box values 17.080um 80.290um 17.370um 80.580um
paint li
box values 17.110um 80.290um 17.340um 80.580um
paint m1
box values 19.810um 80.290um 20.100um 80.580um
paint li
box values 19.840um 80.290um 20.070um 80.580um
paint m1
box values 22.760um 80.290um 39.140um 80.580um
paint mvnsd
box values 22.760um 86.390um 39.140um 86.680um
paint mvnsd
box values 22.760um 80.290um 23.050um 86.680um
paint mvnsd
box values 38.850um 80.290um 39.140um 86.680um
paint mvnsd
box values 22.820um 80.350um 39.080um 80.520um
paint li
box values 22.820um 86.450um 39.080um 86.620um
paint li
box values 22.820um 80.350um 22.990um 86.620um
paint li
box values 38.910um 80.350um 39.080um 86.620um
paint li
box values 22.760um 80.290um 23.050um 80.580um
paint li
box values 22.790um 80.290um 23.020um 80.580um
paint m1
box values 38.850um 80.290um 39.140um 80.580um
paint li
box values 38.880um 80.290um 39.110um 80.580um
paint m1
box values 41.800um 80.290um 44.820um 80.580um
paint mvnsd
box values 41.800um 86.390um 44.820um 86.680um
paint mvnsd
box values 41.800um 80.290um 42.090um 86.680um
paint mvnsd
box values 44.530um 80.290um 44.820um 86.680um
paint mvnsd
box values 41.860um 80.350um 44.760um 80.520um
paint li
box values 41.860um 86.450um 44.760um 86.620um
paint li
box values 41.860um 80.350um 42.030um 86.620um
paint li
box values 44.590um 80.350um 44.760um 86.620um
paint li
box values 41.800um 80.290um 42.090um 80.580um
paint li
box values 41.830um 80.290um 42.060um 80.580um
paint m1
box values 44.530um 80.290um 44.820um 80.580um
paint li
box values 44.560um 80.290um 44.790um 80.580um
paint m1
box values 5.260um 89.960um 56.640um 90.250um
paint mvnsd
box values 5.260um 106.150um 56.640um 106.440um
paint mvnsd
box values 5.260um 89.960um 5.550um 106.440um
paint mvnsd
box values 56.350um 89.960um 56.640um 106.440um
paint mvnsd
box values 5.320um 90.020um 56.580um 90.190um
paint li
box values 5.320um 106.210um 56.580um 106.380um
paint li
box values 5.320um 90.020um 5.490um 106.380um
paint li
box values 56.410um 90.020um 56.580um 106.380um
paint li
box values 5.260um 89.960um 5.550um 90.250um
paint li
box values 5.290um 89.960um 5.520um 90.250um
paint m1
box values 56.350um 89.960um 56.640um 90.250um
paint li
box values 56.380um 89.960um 56.610um 90.250um
paint m1
box values 4.560um 111.560um 57.340um 111.850um
paint mvpsd
box values 4.560um 129.110um 57.340um 129.400um
paint mvpsd
box values 4.560um 111.560um 4.850um 129.400um
paint mvpsd
box values 57.050um 111.560um 57.340um 129.400um
paint mvpsd
box values 4.620um 111.620um 57.280um 111.790um
paint li
box values 4.620um 129.170um 57.280um 129.340um
paint li
box values 4.620um 111.620um 4.790um 129.340um
paint li
box values 57.110um 111.620um 57.280um 129.340um
paint li
box values 4.560um 111.560um 4.850um 111.850um
paint li
box values 4.590um 111.560um 4.820um 111.850um
paint m1
box values 57.050um 111.560um 57.340um 111.850um
paint li
box values 57.080um 111.560um 57.310um 111.850um
paint m1
box values 3.325um 133.140um 58.575um 133.430um
paint psd
box values 3.325um 158.110um 58.575um 158.400um
paint psd
box values 3.325um 133.140um 3.615um 158.400um
paint psd
box values 58.285um 133.140um 58.575um 158.400um
paint psd
box values 3.385um 133.200um 58.515um 133.370um
paint li
box values 3.385um 158.170um 58.515um 158.340um
paint li
box values 3.385um 133.200um 3.555um 158.340um
paint li
box values 58.345um 133.200um 58.515um 158.340um
paint li
box values 3.325um 133.140um 3.615um 133.430um
paint li
box values 3.355um 133.140um 3.585um 133.430um
paint m1
box values 58.285um 133.140um 58.575um 133.430um
paint li
box values 58.315um 133.140um 58.545um 133.430um
paint m1
box values 5.260um 98.055um 56.640um 98.345um
paint mvnsd
box values 5.320um 98.115um 56.580um 98.285um
paint li
box values 4.560um 120.335um 57.340um 120.625um
paint mvpsd
box values 4.620um 120.395um 57.280um 120.565um
paint li
box values 9.900um 9.975um 10.400um 12.930um
paint m4
box values 9.900um 12.430um 10.400um 12.930um
paint m3
box values 10.750um 2.840um 11.150um 6.270um
paint m3
box values 18.810um 10.405um 19.070um 12.380um
paint m1
box values 18.810um 12.060um 19.070um 12.380um
paint m1
box values 19.600um 10.405um 19.860um 12.380um
paint m1
box values 19.600um 12.060um 19.860um 12.380um
paint m1
box values 18.430um 3.800um 18.660um 6.170um
paint m1
box values 18.415um 3.800um 18.675um 4.120um
paint m1
box values 19.220um 3.340um 19.450um 6.170um
paint m1
box values 19.205um 3.340um 19.465um 3.660um
paint m1
box values 20.010um 3.800um 20.240um 6.170um
paint m1
box values 19.995um 3.800um 20.255um 4.120um
paint m1
box values 21.640um 10.405um 21.900um 12.840um
paint m1
box values 21.640um 12.520um 21.900um 12.840um
paint m1
box values 21.260um 4.260um 21.490um 6.170um
paint m1
box values 21.245um 4.260um 21.505um 4.580um
paint m1
box values 22.050um 3.340um 22.280um 6.170um
paint m1
box values 22.035um 3.340um 22.295um 3.660um
paint m1
box values 26.810um 10.180um 27.070um 12.380um
paint m1
box values 26.810um 12.060um 27.070um 12.380um
paint m1
box values 26.430um 3.800um 26.660um 5.990um
paint m1
box values 26.415um 3.800um 26.675um 4.120um
paint m1
box values 27.220um 2.880um 27.450um 5.990um
paint m1
box values 27.205um 2.880um 27.465um 3.200um
paint m1
box values 28.490um 8.180um 28.750um 12.840um
paint m1
box values 28.490um 12.520um 28.750um 12.840um
paint m1
box values 28.110um 4.260um 28.340um 5.990um
paint m1
box values 28.095um 4.260um 28.355um 4.580um
paint m1
box values 28.900um 2.880um 29.130um 5.990um
paint m1
box values 28.885um 2.880um 29.145um 3.200um
paint m1
box values 33.150um 8.180um 33.410um 12.840um
paint m1
box values 33.150um 12.520um 33.410um 12.840um
paint m1
box values 33.560um 4.260um 33.790um 5.990um
paint m1
box values 33.545um 4.260um 33.805um 4.580um
paint m1
box values 32.770um 2.880um 33.000um 5.990um
paint m1
box values 32.755um 2.880um 33.015um 3.200um
paint m1
box values 34.830um 10.180um 35.090um 12.380um
paint m1
box values 34.830um 12.060um 35.090um 12.380um
paint m1
box values 35.240um 3.800um 35.470um 5.990um
paint m1
box values 35.225um 3.800um 35.485um 4.120um
paint m1
box values 34.450um 2.880um 34.680um 5.990um
paint m1
box values 34.435um 2.880um 34.695um 3.200um
paint m1
box values 40.000um 10.405um 40.260um 12.840um
paint m1
box values 40.000um 12.520um 40.260um 12.840um
paint m1
box values 40.410um 4.260um 40.640um 6.170um
paint m1
box values 40.395um 4.260um 40.655um 4.580um
paint m1
box values 39.620um 3.340um 39.850um 6.170um
paint m1
box values 39.605um 3.340um 39.865um 3.660um
paint m1
box values 42.830um 10.405um 43.090um 12.380um
paint m1
box values 42.830um 12.060um 43.090um 12.380um
paint m1
box values 42.040um 10.405um 42.300um 12.380um
paint m1
box values 42.040um 12.060um 42.300um 12.380um
paint m1
box values 43.240um 3.800um 43.470um 6.170um
paint m1
box values 43.225um 3.800um 43.485um 4.120um
paint m1
box values 42.450um 3.340um 42.680um 6.170um
paint m1
box values 42.435um 3.340um 42.695um 3.660um
paint m1
box values 41.660um 3.800um 41.890um 6.170um
paint m1
box values 41.645um 3.800um 41.905um 4.120um
paint m1
box values 51.500um 9.975um 52.000um 12.930um
paint m4
box values 51.500um 12.430um 52.000um 12.930um
paint m3
box values 50.750um 2.840um 51.150um 6.270um
paint m3
box values 9.820um 22.175um 10.080um 24.760um
paint m1
box values 9.820um 24.440um 10.080um 24.760um
paint m1
box values 11.110um 22.175um 11.370um 24.760um
paint m1
box values 11.110um 24.440um 11.370um 24.760um
paint m1
box values 12.400um 22.175um 12.660um 24.760um
paint m1
box values 12.400um 24.440um 12.660um 24.760um
paint m1
box values 13.690um 22.175um 13.950um 24.760um
paint m1
box values 13.690um 24.440um 13.950um 24.760um
paint m1
box values 14.980um 22.175um 15.240um 24.760um
paint m1
box values 14.980um 24.440um 15.240um 24.760um
paint m1
box values 16.270um 22.175um 16.530um 24.760um
paint m1
box values 16.270um 24.440um 16.530um 24.760um
paint m1
box values 9.190um 14.240um 9.420um 16.610um
paint m1
box values 9.175um 14.240um 9.435um 14.560um
paint m1
box values 10.480um 13.780um 10.710um 16.610um
paint m1
box values 10.465um 13.780um 10.725um 14.100um
paint m1
box values 11.770um 14.240um 12.000um 16.610um
paint m1
box values 11.755um 14.240um 12.015um 14.560um
paint m1
box values 13.060um 13.780um 13.290um 16.610um
paint m1
box values 13.045um 13.780um 13.305um 14.100um
paint m1
box values 14.350um 14.240um 14.580um 16.610um
paint m1
box values 14.335um 14.240um 14.595um 14.560um
paint m1
box values 15.640um 13.780um 15.870um 16.610um
paint m1
box values 15.625um 13.780um 15.885um 14.100um
paint m1
box values 16.930um 14.240um 17.160um 16.610um
paint m1
box values 16.915um 14.240um 17.175um 14.560um
paint m1
box values 18.560um 18.845um 18.820um 23.840um
paint m1
box values 18.560um 23.520um 18.820um 23.840um
paint m1
box values 18.180um 14.700um 18.410um 16.610um
paint m1
box values 18.165um 14.700um 18.425um 15.020um
paint m1
box values 18.970um 14.240um 19.200um 16.610um
paint m1
box values 18.955um 14.240um 19.215um 14.560um
paint m1
box values 23.730um 17.620um 23.990um 23.840um
paint m1
box values 23.730um 23.520um 23.990um 23.840um
paint m1
box values 23.350um 14.700um 23.580um 16.430um
paint m1
box values 23.335um 14.700um 23.595um 15.020um
paint m1
box values 24.140um 14.240um 24.370um 16.430um
paint m1
box values 24.125um 14.240um 24.385um 14.560um
paint m1
box values 25.660um 21.950um 25.920um 24.300um
paint m1
box values 25.660um 23.980um 25.920um 24.300um
paint m1
box values 26.950um 21.950um 27.210um 24.300um
paint m1
box values 26.950um 23.980um 27.210um 24.300um
paint m1
box values 28.240um 21.950um 28.500um 24.300um
paint m1
box values 28.240um 23.980um 28.500um 24.300um
paint m1
box values 25.030um 14.240um 25.260um 16.430um
paint m1
box values 25.015um 14.240um 25.275um 14.560um
paint m1
box values 26.320um 13.320um 26.550um 16.430um
paint m1
box values 26.305um 13.320um 26.565um 13.640um
paint m1
box values 27.610um 14.240um 27.840um 16.430um
paint m1
box values 27.595um 14.240um 27.855um 14.560um
paint m1
box values 28.900um 13.320um 29.130um 16.430um
paint m1
box values 28.885um 13.320um 29.145um 13.640um
paint m1
box values 35.980um 21.950um 36.240um 24.300um
paint m1
box values 35.980um 23.980um 36.240um 24.300um
paint m1
box values 34.690um 21.950um 34.950um 24.300um
paint m1
box values 34.690um 23.980um 34.950um 24.300um
paint m1
box values 33.400um 21.950um 33.660um 24.300um
paint m1
box values 33.400um 23.980um 33.660um 24.300um
paint m1
box values 36.640um 14.240um 36.870um 16.430um
paint m1
box values 36.625um 14.240um 36.885um 14.560um
paint m1
box values 35.350um 13.320um 35.580um 16.430um
paint m1
box values 35.335um 13.320um 35.595um 13.640um
paint m1
box values 34.060um 14.240um 34.290um 16.430um
paint m1
box values 34.045um 14.240um 34.305um 14.560um
paint m1
box values 32.770um 13.320um 33.000um 16.430um
paint m1
box values 32.755um 13.320um 33.015um 13.640um
paint m1
box values 37.910um 17.620um 38.170um 23.840um
paint m1
box values 37.910um 23.520um 38.170um 23.840um
paint m1
box values 38.320um 14.700um 38.550um 16.430um
paint m1
box values 38.305um 14.700um 38.565um 15.020um
paint m1
box values 37.530um 14.240um 37.760um 16.430um
paint m1
box values 37.515um 14.240um 37.775um 14.560um
paint m1
box values 43.080um 18.845um 43.340um 23.840um
paint m1
box values 43.080um 23.520um 43.340um 23.840um
paint m1
box values 43.490um 14.700um 43.720um 16.610um
paint m1
box values 43.475um 14.700um 43.735um 15.020um
paint m1
box values 42.700um 14.240um 42.930um 16.610um
paint m1
box values 42.685um 14.240um 42.945um 14.560um
paint m1
box values 51.820um 22.175um 52.080um 24.760um
paint m1
box values 51.820um 24.440um 52.080um 24.760um
paint m1
box values 50.530um 22.175um 50.790um 24.760um
paint m1
box values 50.530um 24.440um 50.790um 24.760um
paint m1
box values 49.240um 22.175um 49.500um 24.760um
paint m1
box values 49.240um 24.440um 49.500um 24.760um
paint m1
box values 47.950um 22.175um 48.210um 24.760um
paint m1
box values 47.950um 24.440um 48.210um 24.760um
paint m1
box values 46.660um 22.175um 46.920um 24.760um
paint m1
box values 46.660um 24.440um 46.920um 24.760um
paint m1
box values 45.370um 22.175um 45.630um 24.760um
paint m1
box values 45.370um 24.440um 45.630um 24.760um
paint m1
box values 52.480um 14.240um 52.710um 16.610um
paint m1
box values 52.465um 14.240um 52.725um 14.560um
paint m1
box values 51.190um 13.780um 51.420um 16.610um
paint m1
box values 51.175um 13.780um 51.435um 14.100um
paint m1
box values 49.900um 14.240um 50.130um 16.610um
paint m1
box values 49.885um 14.240um 50.145um 14.560um
paint m1
box values 48.610um 13.780um 48.840um 16.610um
paint m1
box values 48.595um 13.780um 48.855um 14.100um
paint m1
box values 47.320um 14.240um 47.550um 16.610um
paint m1
box values 47.305um 14.240um 47.565um 14.560um
paint m1
box values 46.030um 13.780um 46.260um 16.610um
paint m1
box values 46.015um 13.780um 46.275um 14.100um
paint m1
box values 44.740um 14.240um 44.970um 16.610um
paint m1
box values 44.725um 14.240um 44.985um 14.560um
paint m1
box values 15.090um 32.765um 15.350um 35.350um
paint m1
box values 15.090um 35.030um 15.350um 35.350um
paint m1
box values 15.880um 32.765um 16.140um 35.350um
paint m1
box values 15.880um 35.030um 16.140um 35.350um
paint m1
box values 14.710um 25.240um 14.940um 28.530um
paint m1
box values 14.695um 25.240um 14.955um 25.560um
paint m1
box values 15.500um 26.160um 15.730um 28.530um
paint m1
box values 15.485um 26.160um 15.745um 26.480um
paint m1
box values 16.290um 25.240um 16.520um 28.530um
paint m1
box values 16.275um 25.240um 16.535um 25.560um
paint m1
box values 17.920um 30.765um 18.180um 35.350um
paint m1
box values 17.920um 35.030um 18.180um 35.350um
paint m1
box values 17.540um 26.620um 17.770um 28.530um
paint m1
box values 17.525um 26.620um 17.785um 26.940um
paint m1
box values 18.330um 25.700um 18.560um 28.530um
paint m1
box values 18.315um 25.700um 18.575um 26.020um
paint m1
box values 19.960um 30.765um 20.220um 34.890um
paint m1
box values 19.960um 34.570um 20.220um 34.890um
paint m1
box values 19.580um 26.620um 19.810um 28.530um
paint m1
box values 19.565um 26.620um 19.825um 26.940um
paint m1
box values 20.370um 25.700um 20.600um 28.530um
paint m1
box values 20.355um 25.700um 20.615um 26.020um
paint m1
box values 25.130um 32.540um 25.390um 35.350um
paint m1
box values 25.130um 35.030um 25.390um 35.350um
paint m1
box values 24.750um 25.700um 24.980um 28.350um
paint m1
box values 24.735um 25.700um 24.995um 26.020um
paint m1
box values 25.540um 26.160um 25.770um 28.350um
paint m1
box values 25.525um 26.160um 25.785um 26.480um
paint m1
box values 26.810um 29.540um 27.070um 35.350um
paint m1
box values 26.810um 35.030um 27.070um 35.350um
paint m1
box values 26.430um 26.620um 26.660um 28.350um
paint m1
box values 26.415um 26.620um 26.675um 26.940um
paint m1
box values 27.220um 26.620um 27.450um 28.350um
paint m1
box values 27.205um 26.620um 27.465um 26.940um
paint m1
box values 28.490um 29.540um 28.750um 34.890um
paint m1
box values 28.490um 34.570um 28.750um 34.890um
paint m1
box values 28.110um 26.620um 28.340um 28.350um
paint m1
box values 28.095um 26.620um 28.355um 26.940um
paint m1
box values 28.900um 25.240um 29.130um 28.350um
paint m1
box values 28.885um 25.240um 29.145um 25.560um
paint m1
box values 33.150um 29.540um 33.410um 34.430um
paint m1
box values 33.150um 34.110um 33.410um 34.430um
paint m1
box values 33.560um 26.620um 33.790um 28.350um
paint m1
box values 33.545um 26.620um 33.805um 26.940um
paint m1
box values 32.770um 25.240um 33.000um 28.350um
paint m1
box values 32.755um 25.240um 33.015um 25.560um
paint m1
box values 34.830um 29.540um 35.090um 35.350um
paint m1
box values 34.830um 35.030um 35.090um 35.350um
paint m1
box values 35.240um 26.620um 35.470um 28.350um
paint m1
box values 35.225um 26.620um 35.485um 26.940um
paint m1
box values 34.450um 26.620um 34.680um 28.350um
paint m1
box values 34.435um 26.620um 34.695um 26.940um
paint m1
box values 36.510um 32.540um 36.770um 35.350um
paint m1
box values 36.510um 35.030um 36.770um 35.350um
paint m1
box values 36.920um 25.700um 37.150um 28.350um
paint m1
box values 36.905um 25.700um 37.165um 26.020um
paint m1
box values 36.130um 26.160um 36.360um 28.350um
paint m1
box values 36.115um 26.160um 36.375um 26.480um
paint m1
box values 41.680um 30.765um 41.940um 34.430um
paint m1
box values 41.680um 34.110um 41.940um 34.430um
paint m1
box values 42.090um 26.620um 42.320um 28.530um
paint m1
box values 42.075um 26.620um 42.335um 26.940um
paint m1
box values 41.300um 25.700um 41.530um 28.530um
paint m1
box values 41.285um 25.700um 41.545um 26.020um
paint m1
box values 43.720um 30.765um 43.980um 35.350um
paint m1
box values 43.720um 35.030um 43.980um 35.350um
paint m1
box values 44.130um 26.620um 44.360um 28.530um
paint m1
box values 44.115um 26.620um 44.375um 26.940um
paint m1
box values 43.340um 25.700um 43.570um 28.530um
paint m1
box values 43.325um 25.700um 43.585um 26.020um
paint m1
box values 46.550um 32.765um 46.810um 35.350um
paint m1
box values 46.550um 35.030um 46.810um 35.350um
paint m1
box values 45.760um 32.765um 46.020um 35.350um
paint m1
box values 45.760um 35.030um 46.020um 35.350um
paint m1
box values 46.960um 25.240um 47.190um 28.530um
paint m1
box values 46.945um 25.240um 47.205um 25.560um
paint m1
box values 46.170um 26.160um 46.400um 28.530um
paint m1
box values 46.155um 26.160um 46.415um 26.480um
paint m1
box values 45.380um 25.240um 45.610um 28.530um
paint m1
box values 45.365um 25.240um 45.625um 25.560um
paint m1
box values 21.710um 39.550um 21.970um 42.330um
paint m1
box values 21.710um 42.010um 21.970um 42.330um
paint m1
box values 21.080um 36.750um 21.310um 38.940um
paint m1
box values 21.065um 36.750um 21.325um 37.070um
paint m1
box values 22.370um 37.210um 22.600um 38.940um
paint m1
box values 22.355um 37.210um 22.615um 37.530um
paint m1
box values 26.620um 39.760um 26.880um 42.790um
paint m1
box values 26.620um 42.470um 26.880um 42.790um
paint m1
box values 26.240um 35.830um 26.470um 38.940um
paint m1
box values 26.225um 35.830um 26.485um 36.150um
paint m1
box values 27.030um 35.830um 27.260um 38.940um
paint m1
box values 27.015um 35.830um 27.275um 36.150um
paint m1
box values 28.300um 39.760um 28.560um 41.410um
paint m1
box values 28.300um 41.090um 28.560um 41.410um
paint m1
box values 27.920um 36.750um 28.150um 38.940um
paint m1
box values 27.905um 36.750um 28.165um 37.070um
paint m1
box values 28.710um 35.830um 28.940um 38.940um
paint m1
box values 28.695um 35.830um 28.955um 36.150um
paint m1
box values 29.980um 39.760um 30.240um 41.870um
paint m1
box values 29.980um 41.550um 30.240um 41.870um
paint m1
box values 29.600um 36.290um 29.830um 38.940um
paint m1
box values 29.585um 36.290um 29.845um 36.610um
paint m1
box values 30.390um 35.830um 30.620um 38.940um
paint m1
box values 30.375um 35.830um 30.635um 36.150um
paint m1
box values 31.660um 39.760um 31.920um 41.870um
paint m1
box values 31.660um 41.550um 31.920um 41.870um
paint m1
box values 32.070um 36.290um 32.300um 38.940um
paint m1
box values 32.055um 36.290um 32.315um 36.610um
paint m1
box values 31.280um 35.830um 31.510um 38.940um
paint m1
box values 31.265um 35.830um 31.525um 36.150um
paint m1
box values 33.340um 39.760um 33.600um 41.410um
paint m1
box values 33.340um 41.090um 33.600um 41.410um
paint m1
box values 33.750um 36.750um 33.980um 38.940um
paint m1
box values 33.735um 36.750um 33.995um 37.070um
paint m1
box values 32.960um 35.830um 33.190um 38.940um
paint m1
box values 32.945um 35.830um 33.205um 36.150um
paint m1
box values 35.020um 39.760um 35.280um 42.790um
paint m1
box values 35.020um 42.470um 35.280um 42.790um
paint m1
box values 35.430um 35.830um 35.660um 38.940um
paint m1
box values 35.415um 35.830um 35.675um 36.150um
paint m1
box values 34.640um 35.830um 34.870um 38.940um
paint m1
box values 34.625um 35.830um 34.885um 36.150um
paint m1
box values 39.930um 39.550um 40.190um 42.330um
paint m1
box values 39.930um 42.010um 40.190um 42.330um
paint m1
box values 40.590um 36.290um 40.820um 38.940um
paint m1
box values 40.575um 36.290um 40.835um 36.610um
paint m1
box values 39.300um 37.210um 39.530um 38.940um
paint m1
box values 39.285um 37.210um 39.545um 37.530um
paint m1
box values 19.790um 47.215um 20.050um 51.640um
paint m1
box values 19.790um 51.320um 20.050um 51.640um
paint m1
box values 19.160um 44.190um 19.390um 46.560um
paint m1
box values 19.145um 44.190um 19.405um 44.510um
paint m1
box values 20.450um 44.650um 20.680um 46.560um
paint m1
box values 20.435um 44.650um 20.695um 44.970um
paint m1
box values 25.720um 48.595um 25.980um 51.180um
paint m1
box values 25.720um 50.860um 25.980um 51.180um
paint m1
box values 25.340um 43.270um 25.570um 46.560um
paint m1
box values 25.325um 43.270um 25.585um 43.590um
paint m1
box values 26.130um 43.270um 26.360um 46.560um
paint m1
box values 26.115um 43.270um 26.375um 43.590um
paint m1
box values 27.760um 48.595um 28.020um 50.260um
paint m1
box values 27.760um 49.940um 28.020um 50.260um
paint m1
box values 27.380um 44.190um 27.610um 46.560um
paint m1
box values 27.365um 44.190um 27.625um 44.510um
paint m1
box values 28.170um 43.270um 28.400um 46.560um
paint m1
box values 28.155um 43.270um 28.415um 43.590um
paint m1
box values 29.800um 48.595um 30.060um 50.720um
paint m1
box values 29.800um 50.400um 30.060um 50.720um
paint m1
box values 29.420um 43.730um 29.650um 46.560um
paint m1
box values 29.405um 43.730um 29.665um 44.050um
paint m1
box values 30.210um 43.270um 30.440um 46.560um
paint m1
box values 30.195um 43.270um 30.455um 43.590um
paint m1
box values 31.840um 48.595um 32.100um 50.720um
paint m1
box values 31.840um 50.400um 32.100um 50.720um
paint m1
box values 32.250um 43.730um 32.480um 46.560um
paint m1
box values 32.235um 43.730um 32.495um 44.050um
paint m1
box values 31.460um 43.270um 31.690um 46.560um
paint m1
box values 31.445um 43.270um 31.705um 43.590um
paint m1
box values 33.880um 48.595um 34.140um 50.260um
paint m1
box values 33.880um 49.940um 34.140um 50.260um
paint m1
box values 34.290um 44.190um 34.520um 46.560um
paint m1
box values 34.275um 44.190um 34.535um 44.510um
paint m1
box values 33.500um 43.270um 33.730um 46.560um
paint m1
box values 33.485um 43.270um 33.745um 43.590um
paint m1
box values 35.920um 48.595um 36.180um 51.180um
paint m1
box values 35.920um 50.860um 36.180um 51.180um
paint m1
box values 36.330um 43.270um 36.560um 46.560um
paint m1
box values 36.315um 43.270um 36.575um 43.590um
paint m1
box values 35.540um 43.270um 35.770um 46.560um
paint m1
box values 35.525um 43.270um 35.785um 43.590um
paint m1
box values 41.850um 47.215um 42.110um 51.640um
paint m1
box values 41.850um 51.320um 42.110um 51.640um
paint m1
box values 42.510um 43.730um 42.740um 46.560um
paint m1
box values 42.495um 43.730um 42.755um 44.050um
paint m1
box values 41.220um 44.650um 41.450um 46.560um
paint m1
box values 41.205um 44.650um 41.465um 44.970um
paint m1
box values 5.440um 62.260um 5.700um 64.370um
paint m1
box values 5.440um 64.050um 5.700um 64.370um
paint m1
box values 3.310um 53.040um 3.540um 57.070um
paint m1
box values 3.295um 53.040um 3.555um 53.360um
paint m1
box values 7.600um 52.120um 7.830um 57.070um
paint m1
box values 7.585um 52.120um 7.845um 52.440um
paint m1
box values 9.620um 61.260um 9.880um 64.830um
paint m1
box values 9.620um 64.510um 9.880um 64.830um
paint m1
box values 8.490um 54.880um 8.720um 57.070um
paint m1
box values 8.475um 54.880um 8.735um 55.200um
paint m1
box values 10.780um 52.580um 11.010um 57.070um
paint m1
box values 10.765um 52.580um 11.025um 52.900um
paint m1
box values 12.300um 59.260um 12.560um 63.910um
paint m1
box values 12.300um 63.590um 12.560um 63.910um
paint m1
box values 11.670um 54.420um 11.900um 57.070um
paint m1
box values 11.655um 54.420um 11.915um 54.740um
paint m1
box values 12.960um 52.120um 13.190um 57.070um
paint m1
box values 12.945um 52.120um 13.205um 52.440um
paint m1
box values 18.960um 62.260um 19.220um 65.290um
paint m1
box values 18.960um 64.970um 19.220um 65.290um
paint m1
box values 16.830um 52.120um 17.060um 57.070um
paint m1
box values 16.815um 52.120um 17.075um 52.440um
paint m1
box values 21.120um 52.120um 21.350um 57.070um
paint m1
box values 21.105um 52.120um 21.365um 52.440um
paint m1
box values 24.140um 62.260um 24.400um 64.370um
paint m1
box values 24.140um 64.050um 24.400um 64.370um
paint m1
box values 22.010um 53.500um 22.240um 57.070um
paint m1
box values 21.995um 53.500um 22.255um 53.820um
paint m1
box values 26.300um 52.120um 26.530um 57.070um
paint m1
box values 26.285um 52.120um 26.545um 52.440um
paint m1
box values 29.320um 61.010um 29.580um 64.370um
paint m1
box values 29.320um 64.050um 29.580um 64.370um
paint m1
box values 27.190um 55.340um 27.420um 57.070um
paint m1
box values 27.175um 55.340um 27.435um 55.660um
paint m1
box values 31.480um 52.120um 31.710um 57.070um
paint m1
box values 31.465um 52.120um 31.725um 52.440um
paint m1
box values 34.500um 61.010um 34.760um 64.370um
paint m1
box values 34.500um 64.050um 34.760um 64.370um
paint m1
box values 36.660um 55.340um 36.890um 57.070um
paint m1
box values 36.645um 55.340um 36.905um 55.660um
paint m1
box values 32.370um 52.120um 32.600um 57.070um
paint m1
box values 32.355um 52.120um 32.615um 52.440um
paint m1
box values 39.680um 62.260um 39.940um 64.370um
paint m1
box values 39.680um 64.050um 39.940um 64.370um
paint m1
box values 41.840um 53.960um 42.070um 57.070um
paint m1
box values 41.825um 53.960um 42.085um 54.280um
paint m1
box values 37.550um 52.120um 37.780um 57.070um
paint m1
box values 37.535um 52.120um 37.795um 52.440um
paint m1
box values 44.860um 62.260um 45.120um 65.290um
paint m1
box values 44.860um 64.970um 45.120um 65.290um
paint m1
box values 47.020um 52.120um 47.250um 57.070um
paint m1
box values 47.005um 52.120um 47.265um 52.440um
paint m1
box values 42.730um 52.120um 42.960um 57.070um
paint m1
box values 42.715um 52.120um 42.975um 52.440um
paint m1
box values 53.020um 62.260um 53.280um 64.370um
paint m1
box values 53.020um 64.050um 53.280um 64.370um
paint m1
box values 50.890um 52.580um 51.120um 57.070um
paint m1
box values 50.875um 52.580um 51.135um 52.900um
paint m1
box values 55.180um 52.120um 55.410um 57.070um
paint m1
box values 55.165um 52.120um 55.425um 52.440um
paint m1
box values 57.200um 61.260um 57.460um 64.830um
paint m1
box values 57.200um 64.510um 57.460um 64.830um
paint m1
box values 56.070um 53.040um 56.300um 57.070um
paint m1
box values 56.055um 53.040um 56.315um 53.360um
paint m1
box values 58.360um 52.580um 58.590um 57.070um
paint m1
box values 58.345um 52.580um 58.605um 52.900um
paint m1
box values 15.160um 74.675um 15.420um 77.260um
paint m1
box values 15.160um 76.940um 15.420um 77.260um
paint m1
box values 14.530um 66.690um 14.760um 70.440um
paint m1
box values 14.515um 66.690um 14.775um 67.010um
paint m1
box values 15.820um 66.230um 16.050um 70.440um
paint m1
box values 15.805um 66.230um 16.065um 66.550um
paint m1
box values 17.700um 74.675um 17.960um 77.260um
paint m1
box values 17.700um 76.940um 17.960um 77.260um
paint m1
box values 17.070um 67.150um 17.300um 70.440um
paint m1
box values 17.055um 67.150um 17.315um 67.470um
paint m1
box values 18.360um 66.230um 18.590um 70.440um
paint m1
box values 18.345um 66.230um 18.605um 66.550um
paint m1
box values 22.740um 74.675um 23.000um 76.800um
paint m1
box values 22.740um 76.480um 23.000um 76.800um
paint m1
box values 19.610um 67.610um 19.840um 70.440um
paint m1
box values 19.595um 67.610um 19.855um 67.930um
paint m1
box values 25.900um 66.230um 26.130um 70.440um
paint m1
box values 25.885um 66.230um 26.145um 66.550um
paint m1
box values 27.780um 72.675um 28.040um 77.260um
paint m1
box values 27.780um 76.940um 28.040um 77.260um
paint m1
box values 27.150um 68.530um 27.380um 70.440um
paint m1
box values 27.135um 68.530um 27.395um 68.850um
paint m1
box values 28.440um 66.230um 28.670um 70.440um
paint m1
box values 28.425um 66.230um 28.685um 66.550um
paint m1
box values 30.320um 72.675um 30.580um 77.260um
paint m1
box values 30.320um 76.940um 30.580um 77.260um
paint m1
box values 29.690um 68.070um 29.920um 70.440um
paint m1
box values 29.675um 68.070um 29.935um 68.390um
paint m1
box values 30.980um 66.230um 31.210um 70.440um
paint m1
box values 30.965um 66.230um 31.225um 66.550um
paint m1
box values 32.860um 74.675um 33.120um 76.340um
paint m1
box values 32.860um 76.020um 33.120um 76.340um
paint m1
box values 32.230um 65.770um 32.460um 70.440um
paint m1
box values 32.215um 65.770um 32.475um 66.090um
paint m1
box values 33.520um 68.530um 33.750um 70.440um
paint m1
box values 33.505um 68.530um 33.765um 68.850um
paint m1
box values 35.400um 74.675um 35.660um 76.800um
paint m1
box values 35.400um 76.480um 35.660um 76.800um
paint m1
box values 34.770um 65.770um 35.000um 70.440um
paint m1
box values 34.755um 65.770um 35.015um 66.090um
paint m1
box values 36.060um 68.070um 36.290um 70.440um
paint m1
box values 36.045um 68.070um 36.305um 68.390um
paint m1
box values 39.440um 74.675um 39.700um 76.800um
paint m1
box values 39.440um 76.480um 39.700um 76.800um
paint m1
box values 37.310um 68.070um 37.540um 70.440um
paint m1
box values 37.295um 68.070um 37.555um 68.390um
paint m1
box values 41.600um 66.230um 41.830um 70.440um
paint m1
box values 41.585um 66.230um 41.845um 66.550um
paint m1
box values 44.980um 74.675um 45.240um 76.800um
paint m1
box values 44.980um 76.480um 45.240um 76.800um
paint m1
box values 42.850um 67.610um 43.080um 70.440um
paint m1
box values 42.835um 67.610um 43.095um 67.930um
paint m1
box values 47.140um 66.230um 47.370um 70.440um
paint m1
box values 47.125um 66.230um 47.385um 66.550um
paint m1
box values 18.460um 85.725um 18.720um 87.390um
paint m1
box values 18.460um 87.070um 18.720um 87.390um
paint m1
box values 18.080um 78.200um 18.310um 81.490um
paint m1
box values 18.065um 78.200um 18.325um 78.520um
paint m1
box values 18.870um 78.660um 19.100um 81.490um
paint m1
box values 18.855um 78.660um 19.115um 78.980um
paint m1
box values 24.140um 85.725um 24.400um 87.850um
paint m1
box values 24.140um 87.530um 24.400um 87.850um
paint m1
box values 23.760um 77.740um 23.990um 81.490um
paint m1
box values 23.745um 77.740um 24.005um 78.060um
paint m1
box values 24.550um 77.740um 24.780um 81.490um
paint m1
box values 24.535um 77.740um 24.795um 78.060um
paint m1
box values 26.180um 85.725um 26.440um 87.390um
paint m1
box values 26.180um 87.070um 26.440um 87.390um
paint m1
box values 26.970um 85.725um 27.230um 87.390um
paint m1
box values 26.970um 87.070um 27.230um 87.390um
paint m1
box values 25.800um 78.660um 26.030um 81.490um
paint m1
box values 25.785um 78.660um 26.045um 78.980um
paint m1
box values 26.590um 78.200um 26.820um 81.490um
paint m1
box values 26.575um 78.200um 26.835um 78.520um
paint m1
box values 27.380um 78.660um 27.610um 81.490um
paint m1
box values 27.365um 78.660um 27.625um 78.980um
paint m1
box values 29.010um 85.725um 29.270um 87.390um
paint m1
box values 29.010um 87.070um 29.270um 87.390um
paint m1
box values 29.800um 85.725um 30.060um 87.390um
paint m1
box values 29.800um 87.070um 30.060um 87.390um
paint m1
box values 28.630um 79.120um 28.860um 81.490um
paint m1
box values 28.615um 79.120um 28.875um 79.440um
paint m1
box values 29.420um 79.580um 29.650um 81.490um
paint m1
box values 29.405um 79.580um 29.665um 79.900um
paint m1
box values 30.210um 79.120um 30.440um 81.490um
paint m1
box values 30.195um 79.120um 30.455um 79.440um
paint m1
box values 32.630um 85.725um 32.890um 87.390um
paint m1
box values 32.630um 87.070um 32.890um 87.390um
paint m1
box values 31.840um 85.725um 32.100um 87.390um
paint m1
box values 31.840um 87.070um 32.100um 87.390um
paint m1
box values 33.040um 79.120um 33.270um 81.490um
paint m1
box values 33.025um 79.120um 33.285um 79.440um
paint m1
box values 32.250um 79.580um 32.480um 81.490um
paint m1
box values 32.235um 79.580um 32.495um 79.900um
paint m1
box values 31.460um 79.120um 31.690um 81.490um
paint m1
box values 31.445um 79.120um 31.705um 79.440um
paint m1
box values 35.460um 85.725um 35.720um 87.390um
paint m1
box values 35.460um 87.070um 35.720um 87.390um
paint m1
box values 34.670um 85.725um 34.930um 87.390um
paint m1
box values 34.670um 87.070um 34.930um 87.390um
paint m1
box values 35.870um 78.660um 36.100um 81.490um
paint m1
box values 35.855um 78.660um 36.115um 78.980um
paint m1
box values 35.080um 78.200um 35.310um 81.490um
paint m1
box values 35.065um 78.200um 35.325um 78.520um
paint m1
box values 34.290um 78.660um 34.520um 81.490um
paint m1
box values 34.275um 78.660um 34.535um 78.980um
paint m1
box values 37.500um 85.725um 37.760um 87.850um
paint m1
box values 37.500um 87.530um 37.760um 87.850um
paint m1
box values 37.910um 77.740um 38.140um 81.490um
paint m1
box values 37.895um 77.740um 38.155um 78.060um
paint m1
box values 37.120um 77.740um 37.350um 81.490um
paint m1
box values 37.105um 77.740um 37.365um 78.060um
paint m1
box values 43.180um 85.725um 43.440um 87.390um
paint m1
box values 43.180um 87.070um 43.440um 87.390um
paint m1
box values 43.590um 78.200um 43.820um 81.490um
paint m1
box values 43.575um 78.200um 43.835um 78.520um
paint m1
box values 42.800um 78.660um 43.030um 81.490um
paint m1
box values 42.785um 78.660um 43.045um 78.980um
paint m1
box values 8.390um 96.395um 8.650um 97.730um
paint m1
box values 8.390um 97.410um 8.650um 97.730um
paint m1
box values 6.260um 88.330um 6.490um 91.160um
paint m1
box values 6.245um 88.330um 6.505um 88.650um
paint m1
box values 10.550um 88.330um 10.780um 91.160um
paint m1
box values 10.535um 88.330um 10.795um 88.650um
paint m1
box values 13.930um 96.395um 14.190um 97.270um
paint m1
box values 13.930um 96.950um 14.190um 97.270um
paint m1
box values 18.220um 96.395um 18.480um 97.270um
paint m1
box values 18.220um 96.950um 18.480um 97.270um
paint m1
box values 11.800um 89.250um 12.030um 91.160um
paint m1
box values 11.785um 89.250um 12.045um 89.570um
paint m1
box values 16.090um 88.330um 16.320um 91.160um
paint m1
box values 16.075um 88.330um 16.335um 88.650um
paint m1
box values 20.380um 89.250um 20.610um 91.160um
paint m1
box values 20.365um 89.250um 20.625um 89.570um
paint m1
box values 23.760um 96.395um 24.020um 97.270um
paint m1
box values 23.760um 96.950um 24.020um 97.270um
paint m1
box values 28.050um 96.395um 28.310um 97.270um
paint m1
box values 28.050um 96.950um 28.310um 97.270um
paint m1
box values 21.630um 88.790um 21.860um 91.160um
paint m1
box values 21.615um 88.790um 21.875um 89.110um
paint m1
box values 25.920um 88.330um 26.150um 91.160um
paint m1
box values 25.905um 88.330um 26.165um 88.650um
paint m1
box values 30.210um 88.790um 30.440um 91.160um
paint m1
box values 30.195um 88.790um 30.455um 89.110um
paint m1
box values 33.590um 96.395um 33.850um 97.270um
paint m1
box values 33.590um 96.950um 33.850um 97.270um
paint m1
box values 37.880um 96.395um 38.140um 97.270um
paint m1
box values 37.880um 96.950um 38.140um 97.270um
paint m1
box values 31.460um 89.250um 31.690um 91.160um
paint m1
box values 31.445um 89.250um 31.705um 89.570um
paint m1
box values 35.750um 88.330um 35.980um 91.160um
paint m1
box values 35.735um 88.330um 35.995um 88.650um
paint m1
box values 40.040um 89.250um 40.270um 91.160um
paint m1
box values 40.025um 89.250um 40.285um 89.570um
paint m1
box values 43.420um 96.395um 43.680um 97.270um
paint m1
box values 43.420um 96.950um 43.680um 97.270um
paint m1
box values 47.710um 96.395um 47.970um 97.270um
paint m1
box values 47.710um 96.950um 47.970um 97.270um
paint m1
box values 41.290um 88.790um 41.520um 91.160um
paint m1
box values 41.275um 88.790um 41.535um 89.110um
paint m1
box values 45.580um 88.330um 45.810um 91.160um
paint m1
box values 45.565um 88.330um 45.825um 88.650um
paint m1
box values 49.870um 88.790um 50.100um 91.160um
paint m1
box values 49.855um 88.790um 50.115um 89.110um
paint m1
box values 53.250um 96.395um 53.510um 97.730um
paint m1
box values 53.250um 97.410um 53.510um 97.730um
paint m1
box values 51.120um 88.330um 51.350um 91.160um
paint m1
box values 51.105um 88.330um 51.365um 88.650um
paint m1
box values 55.410um 88.330um 55.640um 91.160um
paint m1
box values 55.395um 88.330um 55.655um 88.650um
paint m1
box values 8.390um 105.485um 8.650um 107.610um
paint m1
box values 8.390um 107.290um 8.650um 107.610um
paint m1
box values 6.260um 98.210um 6.490um 100.250um
paint m1
box values 6.245um 98.210um 6.505um 98.530um
paint m1
box values 10.550um 98.210um 10.780um 100.250um
paint m1
box values 10.535um 98.210um 10.795um 98.530um
paint m1
box values 13.930um 105.485um 14.190um 107.150um
paint m1
box values 13.930um 106.830um 14.190um 107.150um
paint m1
box values 18.220um 105.485um 18.480um 107.150um
paint m1
box values 18.220um 106.830um 18.480um 107.150um
paint m1
box values 11.800um 98.670um 12.030um 100.250um
paint m1
box values 11.785um 98.670um 12.045um 98.990um
paint m1
box values 16.090um 98.210um 16.320um 100.250um
paint m1
box values 16.075um 98.210um 16.335um 98.530um
paint m1
box values 20.380um 98.670um 20.610um 100.250um
paint m1
box values 20.365um 98.670um 20.625um 98.990um
paint m1
box values 23.760um 105.485um 24.020um 107.150um
paint m1
box values 23.760um 106.830um 24.020um 107.150um
paint m1
box values 28.050um 105.485um 28.310um 107.150um
paint m1
box values 28.050um 106.830um 28.310um 107.150um
paint m1
box values 21.630um 99.130um 21.860um 100.250um
paint m1
box values 21.615um 99.130um 21.875um 99.450um
paint m1
box values 25.920um 98.210um 26.150um 100.250um
paint m1
box values 25.905um 98.210um 26.165um 98.530um
paint m1
box values 30.210um 99.130um 30.440um 100.250um
paint m1
box values 30.195um 99.130um 30.455um 99.450um
paint m1
box values 33.590um 105.485um 33.850um 107.150um
paint m1
box values 33.590um 106.830um 33.850um 107.150um
paint m1
box values 37.880um 105.485um 38.140um 107.150um
paint m1
box values 37.880um 106.830um 38.140um 107.150um
paint m1
box values 31.460um 98.670um 31.690um 100.250um
paint m1
box values 31.445um 98.670um 31.705um 98.990um
paint m1
box values 35.750um 98.210um 35.980um 100.250um
paint m1
box values 35.735um 98.210um 35.995um 98.530um
paint m1
box values 40.040um 98.670um 40.270um 100.250um
paint m1
box values 40.025um 98.670um 40.285um 98.990um
paint m1
box values 43.420um 105.485um 43.680um 107.150um
paint m1
box values 43.420um 106.830um 43.680um 107.150um
paint m1
box values 47.710um 105.485um 47.970um 107.150um
paint m1
box values 47.710um 106.830um 47.970um 107.150um
paint m1
box values 41.290um 99.130um 41.520um 100.250um
paint m1
box values 41.275um 99.130um 41.535um 99.450um
paint m1
box values 45.580um 98.210um 45.810um 100.250um
paint m1
box values 45.565um 98.210um 45.825um 98.530um
paint m1
box values 49.870um 99.130um 50.100um 100.250um
paint m1
box values 49.855um 99.130um 50.115um 99.450um
paint m1
box values 53.250um 105.485um 53.510um 107.610um
paint m1
box values 53.250um 107.290um 53.510um 107.610um
paint m1
box values 51.120um 98.210um 51.350um 100.250um
paint m1
box values 51.105um 98.210um 51.365um 98.530um
paint m1
box values 55.410um 98.210um 55.640um 100.250um
paint m1
box values 55.395um 98.210um 55.655um 98.530um
paint m1
box values 7.510um 117.770um 7.770um 119.090um
paint m1
box values 7.510um 118.770um 7.770um 119.090um
paint m1
box values 5.380um 108.090um 5.610um 112.580um
paint m1
box values 5.365um 108.090um 5.625um 108.410um
paint m1
box values 9.670um 108.090um 9.900um 112.580um
paint m1
box values 9.655um 108.090um 9.915um 108.410um
paint m1
box values 12.690um 117.770um 12.950um 118.630um
paint m1
box values 12.690um 118.310um 12.950um 118.630um
paint m1
box values 10.560um 109.010um 10.790um 112.580um
paint m1
box values 10.545um 109.010um 10.805um 109.330um
paint m1
box values 14.850um 108.550um 15.080um 112.580um
paint m1
box values 14.835um 108.550um 15.095um 108.870um
paint m1
box values 17.870um 117.770um 18.130um 118.630um
paint m1
box values 17.870um 118.310um 18.130um 118.630um
paint m1
box values 15.740um 109.930um 15.970um 112.580um
paint m1
box values 15.725um 109.930um 15.985um 110.250um
paint m1
box values 20.030um 110.390um 20.260um 112.580um
paint m1
box values 20.015um 110.390um 20.275um 110.710um
paint m1
box values 23.050um 117.770um 23.310um 118.630um
paint m1
box values 23.050um 118.310um 23.310um 118.630um
paint m1
box values 20.920um 110.850um 21.150um 112.580um
paint m1
box values 20.905um 110.850um 21.165um 111.170um
paint m1
box values 25.210um 109.470um 25.440um 112.580um
paint m1
box values 25.195um 109.470um 25.455um 109.790um
paint m1
box values 28.230um 117.770um 28.490um 118.630um
paint m1
box values 28.230um 118.310um 28.490um 118.630um
paint m1
box values 26.100um 109.010um 26.330um 112.580um
paint m1
box values 26.085um 109.010um 26.345um 109.330um
paint m1
box values 30.390um 108.550um 30.620um 112.580um
paint m1
box values 30.375um 108.550um 30.635um 108.870um
paint m1
box values 33.410um 117.770um 33.670um 118.630um
paint m1
box values 33.410um 118.310um 33.670um 118.630um
paint m1
box values 31.280um 109.010um 31.510um 112.580um
paint m1
box values 31.265um 109.010um 31.525um 109.330um
paint m1
box values 35.570um 108.550um 35.800um 112.580um
paint m1
box values 35.555um 108.550um 35.815um 108.870um
paint m1
box values 38.590um 117.770um 38.850um 118.630um
paint m1
box values 38.590um 118.310um 38.850um 118.630um
paint m1
box values 36.460um 109.930um 36.690um 112.580um
paint m1
box values 36.445um 109.930um 36.705um 110.250um
paint m1
box values 40.750um 110.390um 40.980um 112.580um
paint m1
box values 40.735um 110.390um 40.995um 110.710um
paint m1
box values 43.770um 117.770um 44.030um 118.630um
paint m1
box values 43.770um 118.310um 44.030um 118.630um
paint m1
box values 41.640um 110.850um 41.870um 112.580um
paint m1
box values 41.625um 110.850um 41.885um 111.170um
paint m1
box values 45.930um 109.470um 46.160um 112.580um
paint m1
box values 45.915um 109.470um 46.175um 109.790um
paint m1
box values 48.950um 117.770um 49.210um 118.630um
paint m1
box values 48.950um 118.310um 49.210um 118.630um
paint m1
box values 46.820um 109.010um 47.050um 112.580um
paint m1
box values 46.805um 109.010um 47.065um 109.330um
paint m1
box values 51.110um 108.550um 51.340um 112.580um
paint m1
box values 51.095um 108.550um 51.355um 108.870um
paint m1
box values 54.130um 117.770um 54.390um 119.090um
paint m1
box values 54.130um 118.770um 54.390um 119.090um
paint m1
box values 52.000um 108.090um 52.230um 112.580um
paint m1
box values 51.985um 108.090um 52.245um 108.410um
paint m1
box values 56.290um 108.090um 56.520um 112.580um
paint m1
box values 56.275um 108.090um 56.535um 108.410um
paint m1
box values 7.510um 128.460um 7.770um 130.570um
paint m1
box values 7.510um 130.250um 7.770um 130.570um
paint m1
box values 5.380um 119.570um 5.610um 123.270um
paint m1
box values 5.365um 119.570um 5.625um 119.890um
paint m1
box values 9.670um 119.570um 9.900um 123.270um
paint m1
box values 9.655um 119.570um 9.915um 119.890um
paint m1
box values 12.690um 128.460um 12.950um 130.110um
paint m1
box values 12.690um 129.790um 12.950um 130.110um
paint m1
box values 10.560um 120.490um 10.790um 123.270um
paint m1
box values 10.545um 120.490um 10.805um 120.810um
paint m1
box values 14.850um 120.030um 15.080um 123.270um
paint m1
box values 14.835um 120.030um 15.095um 120.350um
paint m1
box values 17.870um 128.460um 18.130um 130.110um
paint m1
box values 17.870um 129.790um 18.130um 130.110um
paint m1
box values 15.740um 121.410um 15.970um 123.270um
paint m1
box values 15.725um 121.410um 15.985um 121.730um
paint m1
box values 20.030um 121.870um 20.260um 123.270um
paint m1
box values 20.015um 121.870um 20.275um 122.190um
paint m1
box values 23.050um 128.460um 23.310um 130.110um
paint m1
box values 23.050um 129.790um 23.310um 130.110um
paint m1
box values 20.920um 122.330um 21.150um 123.270um
paint m1
box values 20.905um 122.330um 21.165um 122.650um
paint m1
box values 25.210um 120.950um 25.440um 123.270um
paint m1
box values 25.195um 120.950um 25.455um 121.270um
paint m1
box values 28.230um 128.460um 28.490um 130.110um
paint m1
box values 28.230um 129.790um 28.490um 130.110um
paint m1
box values 26.100um 120.490um 26.330um 123.270um
paint m1
box values 26.085um 120.490um 26.345um 120.810um
paint m1
box values 30.390um 120.030um 30.620um 123.270um
paint m1
box values 30.375um 120.030um 30.635um 120.350um
paint m1
box values 33.410um 128.460um 33.670um 130.110um
paint m1
box values 33.410um 129.790um 33.670um 130.110um
paint m1
box values 31.280um 120.490um 31.510um 123.270um
paint m1
box values 31.265um 120.490um 31.525um 120.810um
paint m1
box values 35.570um 120.030um 35.800um 123.270um
paint m1
box values 35.555um 120.030um 35.815um 120.350um
paint m1
box values 38.590um 128.460um 38.850um 130.110um
paint m1
box values 38.590um 129.790um 38.850um 130.110um
paint m1
box values 36.460um 121.410um 36.690um 123.270um
paint m1
box values 36.445um 121.410um 36.705um 121.730um
paint m1
box values 40.750um 121.870um 40.980um 123.270um
paint m1
box values 40.735um 121.870um 40.995um 122.190um
paint m1
box values 43.770um 128.460um 44.030um 130.110um
paint m1
box values 43.770um 129.790um 44.030um 130.110um
paint m1
box values 41.640um 122.330um 41.870um 123.270um
paint m1
box values 41.625um 122.330um 41.885um 122.650um
paint m1
box values 45.930um 120.950um 46.160um 123.270um
paint m1
box values 45.915um 120.950um 46.175um 121.270um
paint m1
box values 48.950um 128.460um 49.210um 130.110um
paint m1
box values 48.950um 129.790um 49.210um 130.110um
paint m1
box values 46.820um 120.490um 47.050um 123.270um
paint m1
box values 46.805um 120.490um 47.065um 120.810um
paint m1
box values 51.110um 120.030um 51.340um 123.270um
paint m1
box values 51.095um 120.030um 51.355um 120.350um
paint m1
box values 54.130um 128.460um 54.390um 130.570um
paint m1
box values 54.130um 130.250um 54.390um 130.570um
paint m1
box values 52.000um 119.570um 52.230um 123.270um
paint m1
box values 51.985um 119.570um 52.245um 119.890um
paint m1
box values 56.290um 119.570um 56.520um 123.270um
paint m1
box values 56.275um 119.570um 56.535um 119.890um
paint m1
box values 4.690um 131.050um 4.950um 134.060um
paint m1
box values 4.690um 131.050um 4.950um 131.370um
paint m1
box values 4.690um 157.480um 4.950um 161.870um
paint m1
box values 4.690um 161.550um 4.950um 161.870um
paint m1
box values 6.700um 131.510um 6.960um 134.060um
paint m1
box values 6.700um 131.510um 6.960um 131.830um
paint m1
box values 6.700um 157.480um 6.960um 161.410um
paint m1
box values 6.700um 161.090um 6.960um 161.410um
paint m1
box values 8.710um 131.970um 8.970um 134.060um
paint m1
box values 8.710um 131.970um 8.970um 132.290um
paint m1
box values 8.710um 157.480um 8.970um 160.950um
paint m1
box values 8.710um 160.630um 8.970um 160.950um
paint m1
box values 10.720um 132.430um 10.980um 134.060um
paint m1
box values 10.720um 132.430um 10.980um 132.750um
paint m1
box values 10.720um 157.480um 10.980um 160.490um
paint m1
box values 10.720um 160.170um 10.980um 160.490um
paint m1
box values 12.730um 131.510um 12.990um 134.060um
paint m1
box values 12.730um 131.510um 12.990um 131.830um
paint m1
box values 12.730um 157.480um 12.990um 160.030um
paint m1
box values 12.730um 159.710um 12.990um 160.030um
paint m1
box values 14.740um 131.970um 15.000um 134.060um
paint m1
box values 14.740um 131.970um 15.000um 132.290um
paint m1
box values 14.740um 157.480um 15.000um 159.570um
paint m1
box values 14.740um 159.250um 15.000um 159.570um
paint m1
box values 16.750um 131.510um 17.010um 134.060um
paint m1
box values 16.750um 131.510um 17.010um 131.830um
paint m1
box values 16.750um 157.480um 17.010um 160.030um
paint m1
box values 16.750um 159.710um 17.010um 160.030um
paint m1
box values 18.760um 131.970um 19.020um 134.060um
paint m1
box values 18.760um 131.970um 19.020um 132.290um
paint m1
box values 18.760um 157.480um 19.020um 159.570um
paint m1
box values 18.760um 159.250um 19.020um 159.570um
paint m1
box values 20.770um 131.510um 21.030um 134.060um
paint m1
box values 20.770um 131.510um 21.030um 131.830um
paint m1
box values 20.770um 157.480um 21.030um 160.030um
paint m1
box values 20.770um 159.710um 21.030um 160.030um
paint m1
box values 22.780um 131.970um 23.040um 134.060um
paint m1
box values 22.780um 131.970um 23.040um 132.290um
paint m1
box values 22.780um 157.480um 23.040um 159.570um
paint m1
box values 22.780um 159.250um 23.040um 159.570um
paint m1
box values 24.790um 132.430um 25.050um 134.060um
paint m1
box values 24.790um 132.430um 25.050um 132.750um
paint m1
box values 24.790um 157.480um 25.050um 159.110um
paint m1
box values 24.790um 158.790um 25.050um 159.110um
paint m1
box values 26.800um 131.970um 27.060um 134.060um
paint m1
box values 26.800um 131.970um 27.060um 132.290um
paint m1
box values 26.800um 157.480um 27.060um 160.030um
paint m1
box values 26.800um 159.710um 27.060um 160.030um
paint m1
box values 28.810um 132.430um 29.070um 134.060um
paint m1
box values 28.810um 132.430um 29.070um 132.750um
paint m1
box values 28.810um 157.480um 29.070um 159.570um
paint m1
box values 28.810um 159.250um 29.070um 159.570um
paint m1
box values 30.820um 131.510um 31.080um 134.060um
paint m1
box values 30.820um 131.510um 31.080um 131.830um
paint m1
box values 30.820um 157.480um 31.080um 159.110um
paint m1
box values 30.820um 158.790um 31.080um 159.110um
paint m1
box values 32.830um 132.430um 33.090um 134.060um
paint m1
box values 32.830um 132.430um 33.090um 132.750um
paint m1
box values 32.830um 157.480um 33.090um 160.950um
paint m1
box values 32.830um 160.630um 33.090um 160.950um
paint m1
box values 34.840um 131.970um 35.100um 134.060um
paint m1
box values 34.840um 131.970um 35.100um 132.290um
paint m1
box values 34.840um 157.480um 35.100um 161.410um
paint m1
box values 34.840um 161.090um 35.100um 161.410um
paint m1
box values 36.850um 131.510um 37.110um 134.060um
paint m1
box values 36.850um 131.510um 37.110um 131.830um
paint m1
box values 36.850um 157.480um 37.110um 160.490um
paint m1
box values 36.850um 160.170um 37.110um 160.490um
paint m1
box values 38.860um 131.970um 39.120um 134.060um
paint m1
box values 38.860um 131.970um 39.120um 132.290um
paint m1
box values 38.860um 157.480um 39.120um 160.950um
paint m1
box values 38.860um 160.630um 39.120um 160.950um
paint m1
box values 40.870um 131.510um 41.130um 134.060um
paint m1
box values 40.870um 131.510um 41.130um 131.830um
paint m1
box values 40.870um 157.480um 41.130um 161.410um
paint m1
box values 40.870um 161.090um 41.130um 161.410um
paint m1
box values 42.880um 131.970um 43.140um 134.060um
paint m1
box values 42.880um 131.970um 43.140um 132.290um
paint m1
box values 42.880um 157.480um 43.140um 160.950um
paint m1
box values 42.880um 160.630um 43.140um 160.950um
paint m1
box values 44.890um 131.510um 45.150um 134.060um
paint m1
box values 44.890um 131.510um 45.150um 131.830um
paint m1
box values 44.890um 157.480um 45.150um 161.410um
paint m1
box values 44.890um 161.090um 45.150um 161.410um
paint m1
box values 46.900um 131.970um 47.160um 134.060um
paint m1
box values 46.900um 131.970um 47.160um 132.290um
paint m1
box values 46.900um 157.480um 47.160um 160.950um
paint m1
box values 46.900um 160.630um 47.160um 160.950um
paint m1
box values 48.910um 131.510um 49.170um 134.060um
paint m1
box values 48.910um 131.510um 49.170um 131.830um
paint m1
box values 48.910um 157.480um 49.170um 161.410um
paint m1
box values 48.910um 161.090um 49.170um 161.410um
paint m1
box values 50.920um 131.050um 51.180um 134.060um
paint m1
box values 50.920um 131.050um 51.180um 131.370um
paint m1
box values 50.920um 157.480um 51.180um 160.490um
paint m1
box values 50.920um 160.170um 51.180um 160.490um
paint m1
box values 52.930um 131.050um 53.190um 134.060um
paint m1
box values 52.930um 131.050um 53.190um 131.370um
paint m1
box values 52.930um 157.480um 53.190um 160.950um
paint m1
box values 52.930um 160.630um 53.190um 160.950um
paint m1
box values 54.940um 131.050um 55.200um 134.060um
paint m1
box values 54.940um 131.050um 55.200um 131.370um
paint m1
box values 54.940um 157.480um 55.200um 161.410um
paint m1
box values 54.940um 161.090um 55.200um 161.410um
paint m1
box values 56.950um 131.050um 57.210um 134.060um
paint m1
box values 56.950um 131.050um 57.210um 131.370um
paint m1
box values 56.950um 157.480um 57.210um 161.870um
paint m1
box values 56.950um 161.550um 57.210um 161.870um
paint m1
box values 17.460um 3.340um 17.690um 5.070um
paint m1
box values 17.445um 3.340um 17.705um 3.660um
paint m1
box values 23.020um 3.340um 23.250um 5.070um
paint m1
box values 23.005um 3.340um 23.265um 3.660um
paint m1
box values 25.640um 2.880um 25.870um 5.070um
paint m1
box values 25.625um 2.880um 25.885um 3.200um
paint m1
box values 29.690um 2.880um 29.920um 5.070um
paint m1
box values 29.675um 2.880um 29.935um 3.200um
paint m1
box values 31.980um 2.880um 32.210um 5.070um
paint m1
box values 31.965um 2.880um 32.225um 3.200um
paint m1
box values 36.030um 2.880um 36.260um 5.070um
paint m1
box values 36.015um 2.880um 36.275um 3.200um
paint m1
box values 38.650um 3.340um 38.880um 5.070um
paint m1
box values 38.635um 3.340um 38.895um 3.660um
paint m1
box values 44.210um 3.340um 44.440um 5.070um
paint m1
box values 44.195um 3.340um 44.455um 3.660um
paint m1
box values 8.220um 13.780um 8.450um 15.510um
paint m1
box values 8.205um 13.780um 8.465um 14.100um
paint m1
box values 19.940um 13.780um 20.170um 15.510um
paint m1
box values 19.925um 13.780um 20.185um 14.100um
paint m1
box values 22.560um 13.320um 22.790um 15.510um
paint m1
box values 22.545um 13.320um 22.805um 13.640um
paint m1
box values 29.690um 13.320um 29.920um 15.510um
paint m1
box values 29.675um 13.320um 29.935um 13.640um
paint m1
box values 31.980um 13.320um 32.210um 15.510um
paint m1
box values 31.965um 13.320um 32.225um 13.640um
paint m1
box values 39.110um 13.320um 39.340um 15.510um
paint m1
box values 39.095um 13.320um 39.355um 13.640um
paint m1
box values 41.730um 13.780um 41.960um 15.510um
paint m1
box values 41.715um 13.780um 41.975um 14.100um
paint m1
box values 53.450um 13.780um 53.680um 15.510um
paint m1
box values 53.435um 13.780um 53.695um 14.100um
paint m1
box values 13.740um 25.700um 13.970um 27.430um
paint m1
box values 13.725um 25.700um 13.985um 26.020um
paint m1
box values 21.340um 25.700um 21.570um 27.430um
paint m1
box values 21.325um 25.700um 21.585um 26.020um
paint m1
box values 23.960um 25.240um 24.190um 27.430um
paint m1
box values 23.945um 25.240um 24.205um 25.560um
paint m1
box values 29.690um 25.240um 29.920um 27.430um
paint m1
box values 29.675um 25.240um 29.935um 25.560um
paint m1
box values 31.980um 25.240um 32.210um 27.430um
paint m1
box values 31.965um 25.240um 32.225um 25.560um
paint m1
box values 37.710um 25.240um 37.940um 27.430um
paint m1
box values 37.695um 25.240um 37.955um 25.560um
paint m1
box values 40.330um 25.700um 40.560um 27.430um
paint m1
box values 40.315um 25.700um 40.575um 26.020um
paint m1
box values 47.930um 25.700um 48.160um 27.430um
paint m1
box values 47.915um 25.700um 48.175um 26.020um
paint m1
box values 20.290um 35.830um 20.520um 38.020um
paint m1
box values 20.275um 35.830um 20.535um 36.150um
paint m1
box values 23.160um 35.830um 23.390um 38.020um
paint m1
box values 23.145um 35.830um 23.405um 36.150um
paint m1
box values 25.450um 35.830um 25.680um 38.020um
paint m1
box values 25.435um 35.830um 25.695um 36.150um
paint m1
box values 36.220um 35.830um 36.450um 38.020um
paint m1
box values 36.205um 35.830um 36.465um 36.150um
paint m1
box values 38.510um 35.830um 38.740um 38.020um
paint m1
box values 38.495um 35.830um 38.755um 36.150um
paint m1
box values 41.380um 35.830um 41.610um 38.020um
paint m1
box values 41.365um 35.830um 41.625um 36.150um
paint m1
box values 18.190um 43.270um 18.420um 45.460um
paint m1
box values 18.175um 43.270um 18.435um 43.590um
paint m1
box values 21.420um 43.270um 21.650um 45.460um
paint m1
box values 21.405um 43.270um 21.665um 43.590um
paint m1
box values 24.370um 43.270um 24.600um 45.460um
paint m1
box values 24.355um 43.270um 24.615um 43.590um
paint m1
box values 37.300um 43.270um 37.530um 45.460um
paint m1
box values 37.285um 43.270um 37.545um 43.590um
paint m1
box values 40.250um 43.270um 40.480um 45.460um
paint m1
box values 40.235um 43.270um 40.495um 43.590um
paint m1
box values 43.480um 43.270um 43.710um 45.460um
paint m1
box values 43.465um 43.270um 43.725um 43.590um
paint m1
box values 2.520um 52.120um 2.750um 56.150um
paint m1
box values 2.505um 52.120um 2.765um 52.440um
paint m1
box values 13.750um 52.120um 13.980um 56.150um
paint m1
box values 13.735um 52.120um 13.995um 52.440um
paint m1
box values 16.040um 52.120um 16.270um 56.150um
paint m1
box values 16.025um 52.120um 16.285um 52.440um
paint m1
box values 47.810um 52.120um 48.040um 56.150um
paint m1
box values 47.795um 52.120um 48.055um 52.440um
paint m1
box values 50.100um 52.120um 50.330um 56.150um
paint m1
box values 50.085um 52.120um 50.345um 52.440um
paint m1
box values 59.150um 52.120um 59.380um 56.150um
paint m1
box values 59.135um 52.120um 59.395um 52.440um
paint m1
box values 13.560um 66.230um 13.790um 69.340um
paint m1
box values 13.545um 66.230um 13.805um 66.550um
paint m1
box values 48.110um 66.230um 48.340um 69.340um
paint m1
box values 48.095um 66.230um 48.355um 66.550um
paint m1
box values 17.110um 77.740um 17.340um 80.390um
paint m1
box values 17.095um 77.740um 17.355um 78.060um
paint m1
box values 19.840um 77.740um 20.070um 80.390um
paint m1
box values 19.825um 77.740um 20.085um 78.060um
paint m1
box values 22.790um 77.740um 23.020um 80.390um
paint m1
box values 22.775um 77.740um 23.035um 78.060um
paint m1
box values 38.880um 77.740um 39.110um 80.390um
paint m1
box values 38.865um 77.740um 39.125um 78.060um
paint m1
box values 41.830um 77.740um 42.060um 80.390um
paint m1
box values 41.815um 77.740um 42.075um 78.060um
paint m1
box values 44.560um 77.740um 44.790um 80.390um
paint m1
box values 44.545um 77.740um 44.805um 78.060um
paint m1
box values 5.290um 88.330um 5.520um 90.060um
paint m1
box values 5.275um 88.330um 5.535um 88.650um
paint m1
box values 56.380um 88.330um 56.610um 90.060um
paint m1
box values 56.365um 88.330um 56.625um 88.650um
paint m1
box values 4.590um 108.090um 4.820um 111.660um
paint m1
box values 4.575um 108.090um 4.835um 108.410um
paint m1
box values 57.080um 108.090um 57.310um 111.660um
paint m1
box values 57.065um 108.090um 57.325um 108.410um
paint m1
box values 3.355um 131.050um 3.585um 133.240um
paint m1
box values 3.340um 131.050um 3.600um 131.370um
paint m1
box values 58.315um 131.050um 58.545um 133.240um
paint m1
box values 58.300um 131.050um 58.560um 131.370um
paint m1
box values 35.195um 3.810um 44.735um 4.110um
paint m2
box values 17.165um 3.810um 26.705um 4.110um
paint m2
box values 33.515um 4.270um 42.335um 4.570um
paint m2
box values 19.565um 4.270um 28.385um 4.570um
paint m2
box values 4.365um 3.350um 57.535um 3.650um
paint m2
box values 3.565um 2.890um 58.335um 3.190um
paint m2
box values 33.120um 12.530um 51.935um 12.830um
paint m2
box values 9.965um 12.530um 28.780um 12.830um
paint m2
box values 34.800um 12.070um 43.120um 12.370um
paint m2
box values 18.780um 12.070um 27.100um 12.370um
paint m2
box values 38.275um 14.710um 43.765um 15.010um
paint m2
box values 18.135um 14.710um 23.625um 15.010um
paint m2
box values 34.015um 14.250um 37.805um 14.550um
paint m2
box values 24.095um 14.250um 27.885um 14.550um
paint m2
box values 42.655um 14.250um 52.755um 14.550um
paint m2
box values 9.145um 14.250um 19.245um 14.550um
paint m2
box values 4.365um 13.790um 57.535um 14.090um
paint m2
box values 3.565um 13.330um 58.335um 13.630um
paint m2
box values 6.765um 23.990um 55.135um 24.290um
paint m2
box values 5.965um 24.450um 55.935um 24.750um
paint m2
box values 37.880um 23.530um 43.370um 23.830um
paint m2
box values 18.530um 23.530um 24.020um 23.830um
paint m2
box values 34.765um 26.170um 46.445um 26.470um
paint m2
box values 15.455um 26.170um 27.135um 26.470um
paint m2
box values 33.515um 26.630um 34.725um 26.930um
paint m2
box values 27.175um 26.630um 28.385um 26.930um
paint m2
box values 4.365um 25.710um 57.535um 26.010um
paint m2
box values 3.565um 25.250um 58.335um 25.550um
paint m2
box values 35.195um 26.630um 44.405um 26.930um
paint m2
box values 17.495um 26.630um 26.705um 26.930um
paint m2
box values 34.800um 35.040um 46.840um 35.340um
paint m2
box values 15.060um 35.040um 27.100um 35.340um
paint m2
box values 19.930um 34.580um 39.935um 34.880um
paint m2
box values 21.965um 34.120um 41.970um 34.420um
paint m2
box values 34.765um 37.220um 39.575um 37.520um
paint m2
box values 22.325um 37.220um 27.135um 37.520um
paint m2
box values 3.565um 35.840um 58.335um 36.140um
paint m2
box values 29.555um 36.300um 40.865um 36.600um
paint m2
box values 21.035um 36.760um 34.025um 37.060um
paint m2
box values 29.950um 41.560um 35.135um 41.860um
paint m2
box values 26.765um 41.100um 33.630um 41.400um
paint m2
box values 4.365um 42.020um 57.535um 42.320um
paint m2
box values 3.565um 42.480um 58.335um 42.780um
paint m2
box values 34.765um 44.660um 41.495um 44.960um
paint m2
box values 20.405um 44.660um 27.135um 44.960um
paint m2
box values 4.365um 43.280um 57.535um 43.580um
paint m2
box values 29.375um 43.740um 42.785um 44.040um
paint m2
box values 19.115um 44.200um 34.565um 44.500um
paint m2
box values 29.770um 50.410um 35.135um 50.710um
paint m2
box values 26.765um 49.950um 34.170um 50.250um
paint m2
box values 4.365um 50.870um 57.535um 51.170um
paint m2
box values 3.565um 51.330um 58.335um 51.630um
paint m2
box values 5.165um 53.510um 56.735um 53.810um
paint m2
box values 34.765um 55.350um 36.935um 55.650um
paint m2
box values 26.765um 55.350um 27.465um 55.650um
paint m2
box values 8.445um 54.890um 38.335um 55.190um
paint m2
box values 10.735um 52.590um 58.635um 52.890um
paint m2
box values 6.765um 54.430um 55.135um 54.730um
paint m2
box values 5.965um 53.970um 55.935um 54.270um
paint m2
box values 3.265um 53.050um 28.735um 53.350um
paint m2
box values 36.365um 53.050um 56.345um 53.350um
paint m2
box values 2.475um 52.130um 59.425um 52.430um
paint m2
box values 5.165um 64.060um 56.735um 64.360um
paint m2
box values 9.590um 64.520um 27.135um 64.820um
paint m2
box values 35.565um 64.520um 57.490um 64.820um
paint m2
box values 6.765um 63.600um 55.135um 63.900um
paint m2
box values 3.565um 64.980um 58.335um 65.280um
paint m2
box values 37.265um 68.080um 38.335um 68.380um
paint m2
box values 26.765um 68.540um 33.795um 68.840um
paint m2
box values 29.645um 68.080um 36.335um 68.380um
paint m2
box values 6.765um 67.160um 55.135um 67.460um
paint m2
box values 5.965um 66.700um 55.935um 67.000um
paint m2
box values 19.565um 67.620um 28.735um 67.920um
paint m2
box values 4.365um 66.240um 57.535um 66.540um
paint m2
box values 36.365um 67.620um 43.125um 67.920um
paint m2
box values 3.565um 65.780um 58.335um 66.080um
paint m2
box values 37.965um 76.490um 45.270um 76.790um
paint m2
box values 32.365um 76.490um 35.690um 76.790um
paint m2
box values 5.965um 76.950um 55.935um 77.250um
paint m2
box values 22.710um 76.490um 28.735um 76.790um
paint m2
box values 32.830um 76.030um 34.335um 76.330um
paint m2
box values 18.825um 78.670um 43.075um 78.970um
paint m2
box values 29.375um 79.590um 32.525um 79.890um
paint m2
box values 26.545um 78.210um 35.355um 78.510um
paint m2
box values 18.035um 78.210um 24.735um 78.510um
paint m2
box values 37.165um 78.210um 43.865um 78.510um
paint m2
box values 4.365um 77.750um 57.535um 78.050um
paint m2
box values 28.585um 79.130um 33.315um 79.430um
paint m2
box values 43.150um 87.080um 44.735um 87.380um
paint m2
box values 17.165um 87.080um 18.750um 87.380um
paint m2
box values 26.150um 87.080um 35.750um 87.380um
paint m2
box values 4.365um 87.540um 57.535um 87.840um
paint m2
box values 21.585um 88.800um 50.145um 89.100um
paint m2
box values 11.755um 89.260um 40.315um 89.560um
paint m2
box values 4.365um 88.340um 57.535um 88.640um
paint m2
box values 8.360um 97.420um 53.540um 97.720um
paint m2
box values 13.900um 96.960um 48.000um 97.260um
paint m2
box values 11.755um 98.680um 40.315um 98.980um
paint m2
box values 21.585um 99.140um 50.145um 99.440um
paint m2
box values 6.215um 98.220um 55.685um 98.520um
paint m2
box values 4.365um 107.300um 57.535um 107.600um
paint m2
box values 13.900um 106.840um 48.000um 107.140um
paint m2
box values 25.165um 109.480um 46.205um 109.780um
paint m2
box values 19.985um 110.400um 41.025um 110.700um
paint m2
box values 14.805um 108.560um 51.385um 108.860um
paint m2
box values 20.875um 110.860um 41.915um 111.160um
paint m2
box values 15.695um 109.940um 37.535um 110.240um
paint m2
box values 10.515um 109.020um 47.095um 109.320um
paint m2
box values 3.565um 108.100um 58.335um 108.400um
paint m2
box values 12.660um 118.320um 49.240um 118.620um
paint m2
box values 7.480um 118.780um 54.420um 119.080um
paint m2
box values 19.985um 121.880um 41.025um 122.180um
paint m2
box values 25.165um 120.960um 46.205um 121.260um
paint m2
box values 14.805um 120.040um 51.385um 120.340um
paint m2
box values 15.695um 121.420um 36.735um 121.720um
paint m2
box values 20.875um 122.340um 41.915um 122.640um
paint m2
box values 10.515um 120.500um 47.095um 120.800um
paint m2
box values 5.335um 119.580um 56.565um 119.880um
paint m2
box values 12.660um 129.800um 49.240um 130.100um
paint m2
box values 3.565um 130.260um 58.335um 130.560um
paint m2
box values 8.680um 131.980um 15.030um 132.280um
paint m2
box values 18.730um 131.980um 23.070um 132.280um
paint m2
box values 28.780um 132.440um 33.120um 132.740um
paint m2
box values 38.830um 131.980um 43.170um 132.280um
paint m2
box values 46.870um 131.980um 50.335um 132.280um
paint m2
box values 6.670um 131.520um 13.020um 131.820um
paint m2
box values 16.720um 131.520um 21.060um 131.820um
paint m2
box values 26.770um 131.980um 35.130um 132.280um
paint m2
box values 40.840um 131.520um 45.180um 131.820um
paint m2
box values 48.880um 131.520um 51.935um 131.820um
paint m2
box values 10.690um 132.440um 25.080um 132.740um
paint m2
box values 30.790um 131.520um 37.140um 131.820um
paint m2
box values 3.310um 131.060um 58.590um 131.360um
paint m2
box values 8.680um 160.640um 27.935um 160.940um
paint m2
box values 14.710um 159.260um 19.050um 159.560um
paint m2
box values 22.750um 159.260um 29.100um 159.560um
paint m2
box values 32.800um 160.640um 39.150um 160.940um
paint m2
box values 42.850um 160.640um 47.190um 160.940um
paint m2
box values 49.965um 160.640um 53.220um 160.940um
paint m2
box values 6.670um 161.100um 27.135um 161.400um
paint m2
box values 12.700um 159.720um 17.040um 160.020um
paint m2
box values 20.740um 159.720um 27.090um 160.020um
paint m2
box values 34.810um 161.100um 41.160um 161.400um
paint m2
box values 44.860um 161.100um 49.200um 161.400um
paint m2
box values 51.565um 161.100um 55.230um 161.400um
paint m2
box values 10.690um 160.180um 32.735um 160.480um
paint m2
box values 24.760um 158.800um 31.110um 159.100um
paint m2
box values 36.820um 160.180um 51.210um 160.480um
paint m2
box values 3.565um 161.560um 58.335um 161.860um
paint m2
box values 30.750um 108.050um 31.150um 119.930um
paint m3
box values 3.550um 0.000um 3.950um 161.910um
paint m3
box values 57.950um 0.000um 58.350um 161.910um
paint m3
box values 30.750um 88.290um 31.150um 98.570um
paint m3
box values 4.350um 0.000um 4.750um 107.650um
paint m3
box values 57.150um 0.000um 57.550um 107.650um
paint m3
box values 5.150um 0.000um 5.550um 64.410um
paint m3
box values 56.350um 0.000um 56.750um 64.410um
paint m3
box values 5.950um 24.400um 6.350um 77.300um
paint m3
box values 55.550um 24.400um 55.950um 77.300um
paint m3
box values 6.750um 23.940um 7.150um 67.510um
paint m3
box values 54.750um 23.940um 55.150um 67.510um
paint m3
box values 26.750um 0.000um 27.150um 55.700um
paint m3
box values 34.750um 0.000um 35.150um 55.700um
paint m3
box values 37.150um 34.990um 37.550um 44.090um
paint m3
box values 24.350um 34.990um 24.750um 44.550um
paint m3
box values 39.550um 23.480um 39.950um 34.930um
paint m3
box values 21.950um 23.480um 22.350um 34.470um
paint m3
box values 39.550um 12.480um 39.950um 15.060um
paint m3
box values 21.950um 12.480um 22.350um 15.060um
paint m3
box values 41.950um 4.220um 42.350um 12.420um
paint m3
box values 19.550um 4.220um 19.950um 12.420um
paint m3
box values 44.350um 0.000um 44.750um 87.430um
paint m3
box values 17.150um 0.000um 17.550um 87.430um
paint m3
box values 25.950um 88.750um 26.350um 99.030um
paint m3
box values 29.950um 79.540um 30.350um 89.150um
paint m3
box values 35.550um 89.210um 35.950um 99.490um
paint m3
box values 31.550um 78.160um 31.950um 89.610um
paint m3
box values 28.350um 108.970um 28.750um 120.850um
paint m3
box values 29.950um 96.910um 30.350um 107.190um
paint m3
box values 29.150um 79.080um 29.550um 109.370um
paint m3
box values 28.350um 53.000um 28.750um 87.430um
paint m3
box values 33.150um 108.510um 33.550um 120.390um
paint m3
box values 32.350um 76.440um 32.750um 160.530um
paint m3
box values 29.950um 118.270um 30.350um 130.150um
paint m3
box values 36.350um 53.000um 36.750um 130.150um
paint m3
box values 33.950um 75.980um 34.350um 164.750um
paint m3
box values 26.750um 64.470um 27.150um 68.890um
paint m3
box values 31.550um 109.430um 31.950um 122.230um
paint m3
box values 27.550um 109.430um 27.950um 160.990um
paint m3
box values 35.550um 110.350um 35.950um 121.310um
paint m3
box values 26.750um 110.350um 27.150um 161.450um
paint m3
box values 34.750um 109.890um 35.150um 122.690um
paint m3
box values 37.150um 78.160um 37.550um 164.750um
paint m3
box values 25.950um 110.810um 26.350um 121.770um
paint m3
box values 24.350um 78.160um 24.750um 164.750um
paint m3
box values 35.550um 64.470um 35.950um 68.430um
paint m3
box values 37.950um 54.840um 38.350um 76.840um
paint m3
box values 49.950um 131.930um 50.350um 160.990um
paint m3
box values 51.550um 131.470um 51.950um 161.450um
paint m3
box values 18.030um 5.030um 22.680um 5.200um
paint mvnsc
box values 18.030um 11.130um 22.680um 11.300um
paint mvnsc
box values 17.490um 5.570um 17.660um 10.760um
paint mvnsc
box values 23.050um 5.570um 23.220um 10.760um
paint mvnsc
box values 17.490um 5.030um 17.660um 5.200um
paint mcon
box values 23.050um 5.030um 23.220um 5.200um
paint mcon
box values 26.210um 5.030um 29.350um 5.200um
paint mvpsc
box values 26.210um 10.890um 29.350um 11.060um
paint mvpsc
box values 25.670um 5.570um 25.840um 10.520um
paint mvpsc
box values 29.720um 5.570um 29.890um 10.520um
paint mvpsc
box values 25.670um 5.030um 25.840um 5.200um
paint mcon
box values 29.720um 5.030um 29.890um 5.200um
paint mcon
box values 32.550um 5.030um 35.690um 5.200um
paint mvpsc
box values 32.550um 10.890um 35.690um 11.060um
paint mvpsc
box values 32.010um 5.570um 32.180um 10.520um
paint mvpsc
box values 36.060um 5.570um 36.230um 10.520um
paint mvpsc
box values 32.010um 5.030um 32.180um 5.200um
paint mcon
box values 36.060um 5.030um 36.230um 5.200um
paint mcon
box values 39.220um 5.030um 43.870um 5.200um
paint mvnsc
box values 39.220um 11.130um 43.870um 11.300um
paint mvnsc
box values 38.680um 5.570um 38.850um 10.760um
paint mvnsc
box values 44.240um 5.570um 44.410um 10.760um
paint mvnsc
box values 38.680um 5.030um 38.850um 5.200um
paint mcon
box values 44.240um 5.030um 44.410um 5.200um
paint mcon
box values 8.790um 15.470um 19.600um 15.640um
paint mvnsc
box values 8.790um 22.900um 19.600um 23.070um
paint mvnsc
box values 8.250um 16.010um 8.420um 22.530um
paint mvnsc
box values 19.970um 16.010um 20.140um 22.530um
paint mvnsc
box values 8.250um 15.470um 8.420um 15.640um
paint mcon
box values 19.970um 15.470um 20.140um 15.640um
paint mcon
box values 23.130um 15.470um 29.350um 15.640um
paint mvpsc
box values 23.130um 22.660um 29.350um 22.830um
paint mvpsc
box values 22.590um 16.010um 22.760um 22.290um
paint mvpsc
box values 29.720um 16.010um 29.890um 22.290um
paint mvpsc
box values 22.590um 15.470um 22.760um 15.640um
paint mcon
box values 29.720um 15.470um 29.890um 15.640um
paint mcon
box values 32.550um 15.470um 38.770um 15.640um
paint mvpsc
box values 32.550um 22.660um 38.770um 22.830um
paint mvpsc
box values 32.010um 16.010um 32.180um 22.290um
paint mvpsc
box values 39.140um 16.010um 39.310um 22.290um
paint mvpsc
box values 32.010um 15.470um 32.180um 15.640um
paint mcon
box values 39.140um 15.470um 39.310um 15.640um
paint mcon
box values 42.300um 15.470um 53.110um 15.640um
paint mvnsc
box values 42.300um 22.900um 53.110um 23.070um
paint mvnsc
box values 41.760um 16.010um 41.930um 22.530um
paint mvnsc
box values 53.480um 16.010um 53.650um 22.530um
paint mvnsc
box values 41.760um 15.470um 41.930um 15.640um
paint mcon
box values 53.480um 15.470um 53.650um 15.640um
paint mcon
box values 14.310um 27.390um 21.000um 27.560um
paint mvnsc
box values 14.310um 33.490um 21.000um 33.660um
paint mvnsc
box values 13.770um 27.930um 13.940um 33.120um
paint mvnsc
box values 21.370um 27.930um 21.540um 33.120um
paint mvnsc
box values 13.770um 27.390um 13.940um 27.560um
paint mcon
box values 21.370um 27.390um 21.540um 27.560um
paint mcon
box values 24.530um 27.390um 29.350um 27.560um
paint mvpsc
box values 24.530um 33.250um 29.350um 33.420um
paint mvpsc
box values 23.990um 27.930um 24.160um 32.880um
paint mvpsc
box values 29.720um 27.930um 29.890um 32.880um
paint mvpsc
box values 23.990um 27.390um 24.160um 27.560um
paint mcon
box values 29.720um 27.390um 29.890um 27.560um
paint mcon
box values 32.550um 27.390um 37.370um 27.560um
paint mvpsc
box values 32.550um 33.250um 37.370um 33.420um
paint mvpsc
box values 32.010um 27.930um 32.180um 32.880um
paint mvpsc
box values 37.740um 27.930um 37.910um 32.880um
paint mvpsc
box values 32.010um 27.390um 32.180um 27.560um
paint mcon
box values 37.740um 27.390um 37.910um 27.560um
paint mcon
box values 40.900um 27.390um 47.590um 27.560um
paint mvnsc
box values 40.900um 33.490um 47.590um 33.660um
paint mvnsc
box values 40.360um 27.930um 40.530um 33.120um
paint mvnsc
box values 47.960um 27.930um 48.130um 33.120um
paint mvnsc
box values 40.360um 27.390um 40.530um 27.560um
paint mcon
box values 47.960um 27.390um 48.130um 27.560um
paint mcon
box values 20.860um 37.980um 22.820um 38.150um
paint mvpsc
box values 20.860um 40.260um 22.820um 40.430um
paint mvpsc
box values 20.320um 38.520um 20.490um 39.890um
paint mvpsc
box values 23.190um 38.520um 23.360um 39.890um
paint mvpsc
box values 20.320um 37.980um 20.490um 38.150um
paint mcon
box values 23.190um 37.980um 23.360um 38.150um
paint mcon
box values 26.020um 37.980um 35.880um 38.150um
paint mvpsc
box values 26.020um 40.470um 35.880um 40.640um
paint mvpsc
box values 25.480um 38.520um 25.650um 40.100um
paint mvpsc
box values 36.250um 38.520um 36.420um 40.100um
paint mvpsc
box values 25.480um 37.980um 25.650um 38.150um
paint mcon
box values 36.250um 37.980um 36.420um 38.150um
paint mcon
box values 39.080um 37.980um 41.040um 38.150um
paint mvpsc
box values 39.080um 40.260um 41.040um 40.430um
paint mvpsc
box values 38.540um 38.520um 38.710um 39.890um
paint mvpsc
box values 41.410um 38.520um 41.580um 39.890um
paint mvpsc
box values 38.540um 37.980um 38.710um 38.150um
paint mcon
box values 41.410um 37.980um 41.580um 38.150um
paint mcon
box values 18.760um 45.420um 21.080um 45.590um
paint mvnsc
box values 18.760um 47.940um 21.080um 48.110um
paint mvnsc
box values 18.220um 45.960um 18.390um 47.570um
paint mvnsc
box values 21.450um 45.960um 21.620um 47.570um
paint mvnsc
box values 18.220um 45.420um 18.390um 45.590um
paint mcon
box values 21.450um 45.420um 21.620um 45.590um
paint mcon
box values 24.940um 45.420um 36.960um 45.590um
paint mvnsc
box values 24.940um 49.320um 36.960um 49.490um
paint mvnsc
box values 24.400um 45.960um 24.570um 48.950um
paint mvnsc
box values 37.330um 45.960um 37.500um 48.950um
paint mvnsc
box values 24.400um 45.420um 24.570um 45.590um
paint mcon
box values 37.330um 45.420um 37.500um 45.590um
paint mcon
box values 40.820um 45.420um 43.140um 45.590um
paint mvnsc
box values 40.820um 47.940um 43.140um 48.110um
paint mvnsc
box values 40.280um 45.960um 40.450um 47.570um
paint mvnsc
box values 43.510um 45.960um 43.680um 47.570um
paint mvnsc
box values 40.280um 45.420um 40.450um 45.590um
paint mcon
box values 43.510um 45.420um 43.680um 45.590um
paint mcon
box values 3.090um 56.110um 13.410um 56.280um
paint mvpsc
box values 3.090um 62.970um 13.410um 63.140um
paint mvpsc
box values 2.550um 56.650um 2.720um 62.600um
paint mvpsc
box values 13.780um 56.650um 13.950um 62.600um
paint mvpsc
box values 2.550um 56.110um 2.720um 56.280um
paint mcon
box values 13.780um 56.110um 13.950um 56.280um
paint mcon
box values 16.610um 56.110um 47.470um 56.280um
paint mvpsc
box values 16.610um 62.970um 47.470um 63.140um
paint mvpsc
box values 16.070um 56.650um 16.240um 62.600um
paint mvpsc
box values 47.840um 56.650um 48.010um 62.600um
paint mvpsc
box values 16.070um 56.110um 16.240um 56.280um
paint mcon
box values 47.840um 56.110um 48.010um 56.280um
paint mcon
box values 50.670um 56.110um 58.810um 56.280um
paint mvpsc
box values 50.670um 62.970um 58.810um 63.140um
paint mvpsc
box values 50.130um 56.650um 50.300um 62.600um
paint mvpsc
box values 59.180um 56.650um 59.350um 62.600um
paint mvpsc
box values 50.130um 56.110um 50.300um 56.280um
paint mcon
box values 59.180um 56.110um 59.350um 56.280um
paint mcon
box values 14.130um 69.300um 47.770um 69.470um
paint mvnsc
box values 14.130um 75.400um 47.770um 75.570um
paint mvnsc
box values 13.590um 69.840um 13.760um 75.030um
paint mvnsc
box values 48.140um 69.840um 48.310um 75.030um
paint mvnsc
box values 13.590um 69.300um 13.760um 69.470um
paint mcon
box values 48.140um 69.300um 48.310um 69.470um
paint mcon
box values 17.680um 80.350um 19.500um 80.520um
paint mvnsc
box values 17.680um 86.450um 19.500um 86.620um
paint mvnsc
box values 17.140um 80.890um 17.310um 86.080um
paint mvnsc
box values 19.870um 80.890um 20.040um 86.080um
paint mvnsc
box values 17.140um 80.350um 17.310um 80.520um
paint mcon
box values 19.870um 80.350um 20.040um 80.520um
paint mcon
box values 23.360um 80.350um 38.540um 80.520um
paint mvnsc
box values 23.360um 86.450um 38.540um 86.620um
paint mvnsc
box values 22.820um 80.890um 22.990um 86.080um
paint mvnsc
box values 38.910um 80.890um 39.080um 86.080um
paint mvnsc
box values 22.820um 80.350um 22.990um 80.520um
paint mcon
box values 38.910um 80.350um 39.080um 80.520um
paint mcon
box values 42.400um 80.350um 44.220um 80.520um
paint mvnsc
box values 42.400um 86.450um 44.220um 86.620um
paint mvnsc
box values 41.860um 80.890um 42.030um 86.080um
paint mvnsc
box values 44.590um 80.890um 44.760um 86.080um
paint mvnsc
box values 41.860um 80.350um 42.030um 80.520um
paint mcon
box values 44.590um 80.350um 44.760um 80.520um
paint mcon
box values 5.860um 90.020um 56.040um 90.190um
paint mvnsc
box values 5.860um 106.210um 56.040um 106.380um
paint mvnsc
box values 5.320um 90.560um 5.490um 105.840um
paint mvnsc
box values 56.410um 90.560um 56.580um 105.840um
paint mvnsc
box values 5.320um 90.020um 5.490um 90.190um
paint mcon
box values 56.410um 90.020um 56.580um 90.190um
paint mcon
box values 5.160um 111.620um 56.740um 111.790um
paint mvpsc
box values 5.160um 129.170um 56.740um 129.340um
paint mvpsc
box values 4.620um 112.160um 4.790um 128.800um
paint mvpsc
box values 57.110um 112.160um 57.280um 128.800um
paint mvpsc
box values 4.620um 111.620um 4.790um 111.790um
paint mcon
box values 57.110um 111.620um 57.280um 111.790um
paint mcon
box values 3.925um 133.200um 57.975um 133.370um
paint psc
box values 3.925um 158.170um 57.975um 158.340um
paint psc
box values 3.385um 133.740um 3.555um 157.800um
paint psc
box values 58.345um 133.740um 58.515um 157.800um
paint psc
box values 3.385um 133.200um 3.555um 133.370um
paint mcon
box values 58.345um 133.200um 58.515um 133.370um
paint mcon
box values 5.860um 98.115um 56.040um 98.285um
paint mvnsc
box values 5.160um 120.395um 56.740um 120.565um
paint mvpsc
box values 9.990um 12.520um 10.310um 12.840um
paint via3
box values 10.010um 12.540um 10.290um 12.820um
paint via2
box values 10.810um 2.900um 11.090um 3.180um
paint via2
box values 18.810um 12.090um 19.070um 12.350um
paint via1
box values 19.600um 12.090um 19.860um 12.350um
paint via1
box values 18.415um 3.830um 18.675um 4.090um
paint via1
box values 19.205um 3.370um 19.465um 3.630um
paint via1
box values 19.995um 3.830um 20.255um 4.090um
paint via1
box values 21.640um 12.550um 21.900um 12.810um
paint via1
box values 21.245um 4.290um 21.505um 4.550um
paint via1
box values 22.035um 3.370um 22.295um 3.630um
paint via1
box values 26.810um 12.090um 27.070um 12.350um
paint via1
box values 26.415um 3.830um 26.675um 4.090um
paint via1
box values 27.205um 2.910um 27.465um 3.170um
paint via1
box values 28.490um 12.550um 28.750um 12.810um
paint via1
box values 28.095um 4.290um 28.355um 4.550um
paint via1
box values 28.885um 2.910um 29.145um 3.170um
paint via1
box values 33.150um 12.550um 33.410um 12.810um
paint via1
box values 33.545um 4.290um 33.805um 4.550um
paint via1
box values 32.755um 2.910um 33.015um 3.170um
paint via1
box values 34.830um 12.090um 35.090um 12.350um
paint via1
box values 35.225um 3.830um 35.485um 4.090um
paint via1
box values 34.435um 2.910um 34.695um 3.170um
paint via1
box values 40.000um 12.550um 40.260um 12.810um
paint via1
box values 40.395um 4.290um 40.655um 4.550um
paint via1
box values 39.605um 3.370um 39.865um 3.630um
paint via1
box values 42.830um 12.090um 43.090um 12.350um
paint via1
box values 42.040um 12.090um 42.300um 12.350um
paint via1
box values 43.225um 3.830um 43.485um 4.090um
paint via1
box values 42.435um 3.370um 42.695um 3.630um
paint via1
box values 41.645um 3.830um 41.905um 4.090um
paint via1
box values 51.590um 12.520um 51.910um 12.840um
paint via3
box values 51.610um 12.540um 51.890um 12.820um
paint via2
box values 50.810um 2.900um 51.090um 3.180um
paint via2
box values 9.820um 24.470um 10.080um 24.730um
paint via1
box values 11.110um 24.470um 11.370um 24.730um
paint via1
box values 12.400um 24.470um 12.660um 24.730um
paint via1
box values 13.690um 24.470um 13.950um 24.730um
paint via1
box values 14.980um 24.470um 15.240um 24.730um
paint via1
box values 16.270um 24.470um 16.530um 24.730um
paint via1
box values 9.175um 14.270um 9.435um 14.530um
paint via1
box values 10.465um 13.810um 10.725um 14.070um
paint via1
box values 11.755um 14.270um 12.015um 14.530um
paint via1
box values 13.045um 13.810um 13.305um 14.070um
paint via1
box values 14.335um 14.270um 14.595um 14.530um
paint via1
box values 15.625um 13.810um 15.885um 14.070um
paint via1
box values 16.915um 14.270um 17.175um 14.530um
paint via1
box values 18.560um 23.550um 18.820um 23.810um
paint via1
box values 18.165um 14.730um 18.425um 14.990um
paint via1
box values 18.955um 14.270um 19.215um 14.530um
paint via1
box values 23.730um 23.550um 23.990um 23.810um
paint via1
box values 23.335um 14.730um 23.595um 14.990um
paint via1
box values 24.125um 14.270um 24.385um 14.530um
paint via1
box values 25.660um 24.010um 25.920um 24.270um
paint via1
box values 26.950um 24.010um 27.210um 24.270um
paint via1
box values 28.240um 24.010um 28.500um 24.270um
paint via1
box values 25.015um 14.270um 25.275um 14.530um
paint via1
box values 26.305um 13.350um 26.565um 13.610um
paint via1
box values 27.595um 14.270um 27.855um 14.530um
paint via1
box values 28.885um 13.350um 29.145um 13.610um
paint via1
box values 35.980um 24.010um 36.240um 24.270um
paint via1
box values 34.690um 24.010um 34.950um 24.270um
paint via1
box values 33.400um 24.010um 33.660um 24.270um
paint via1
box values 36.625um 14.270um 36.885um 14.530um
paint via1
box values 35.335um 13.350um 35.595um 13.610um
paint via1
box values 34.045um 14.270um 34.305um 14.530um
paint via1
box values 32.755um 13.350um 33.015um 13.610um
paint via1
box values 37.910um 23.550um 38.170um 23.810um
paint via1
box values 38.305um 14.730um 38.565um 14.990um
paint via1
box values 37.515um 14.270um 37.775um 14.530um
paint via1
box values 43.080um 23.550um 43.340um 23.810um
paint via1
box values 43.475um 14.730um 43.735um 14.990um
paint via1
box values 42.685um 14.270um 42.945um 14.530um
paint via1
box values 51.820um 24.470um 52.080um 24.730um
paint via1
box values 50.530um 24.470um 50.790um 24.730um
paint via1
box values 49.240um 24.470um 49.500um 24.730um
paint via1
box values 47.950um 24.470um 48.210um 24.730um
paint via1
box values 46.660um 24.470um 46.920um 24.730um
paint via1
box values 45.370um 24.470um 45.630um 24.730um
paint via1
box values 52.465um 14.270um 52.725um 14.530um
paint via1
box values 51.175um 13.810um 51.435um 14.070um
paint via1
box values 49.885um 14.270um 50.145um 14.530um
paint via1
box values 48.595um 13.810um 48.855um 14.070um
paint via1
box values 47.305um 14.270um 47.565um 14.530um
paint via1
box values 46.015um 13.810um 46.275um 14.070um
paint via1
box values 44.725um 14.270um 44.985um 14.530um
paint via1
box values 15.090um 35.060um 15.350um 35.320um
paint via1
box values 15.880um 35.060um 16.140um 35.320um
paint via1
box values 14.695um 25.270um 14.955um 25.530um
paint via1
box values 15.485um 26.190um 15.745um 26.450um
paint via1
box values 16.275um 25.270um 16.535um 25.530um
paint via1
box values 17.920um 35.060um 18.180um 35.320um
paint via1
box values 17.525um 26.650um 17.785um 26.910um
paint via1
box values 18.315um 25.730um 18.575um 25.990um
paint via1
box values 19.960um 34.600um 20.220um 34.860um
paint via1
box values 19.565um 26.650um 19.825um 26.910um
paint via1
box values 20.355um 25.730um 20.615um 25.990um
paint via1
box values 25.130um 35.060um 25.390um 35.320um
paint via1
box values 24.735um 25.730um 24.995um 25.990um
paint via1
box values 25.525um 26.190um 25.785um 26.450um
paint via1
box values 26.810um 35.060um 27.070um 35.320um
paint via1
box values 26.415um 26.650um 26.675um 26.910um
paint via1
box values 27.205um 26.650um 27.465um 26.910um
paint via1
box values 28.490um 34.600um 28.750um 34.860um
paint via1
box values 28.095um 26.650um 28.355um 26.910um
paint via1
box values 28.885um 25.270um 29.145um 25.530um
paint via1
box values 33.150um 34.140um 33.410um 34.400um
paint via1
box values 33.545um 26.650um 33.805um 26.910um
paint via1
box values 32.755um 25.270um 33.015um 25.530um
paint via1
box values 34.830um 35.060um 35.090um 35.320um
paint via1
box values 35.225um 26.650um 35.485um 26.910um
paint via1
box values 34.435um 26.650um 34.695um 26.910um
paint via1
box values 36.510um 35.060um 36.770um 35.320um
paint via1
box values 36.905um 25.730um 37.165um 25.990um
paint via1
box values 36.115um 26.190um 36.375um 26.450um
paint via1
box values 41.680um 34.140um 41.940um 34.400um
paint via1
box values 42.075um 26.650um 42.335um 26.910um
paint via1
box values 41.285um 25.730um 41.545um 25.990um
paint via1
box values 43.720um 35.060um 43.980um 35.320um
paint via1
box values 44.115um 26.650um 44.375um 26.910um
paint via1
box values 43.325um 25.730um 43.585um 25.990um
paint via1
box values 46.550um 35.060um 46.810um 35.320um
paint via1
box values 45.760um 35.060um 46.020um 35.320um
paint via1
box values 46.945um 25.270um 47.205um 25.530um
paint via1
box values 46.155um 26.190um 46.415um 26.450um
paint via1
box values 45.365um 25.270um 45.625um 25.530um
paint via1
box values 21.710um 42.040um 21.970um 42.300um
paint via1
box values 21.065um 36.780um 21.325um 37.040um
paint via1
box values 22.355um 37.240um 22.615um 37.500um
paint via1
box values 26.620um 42.500um 26.880um 42.760um
paint via1
box values 26.225um 35.860um 26.485um 36.120um
paint via1
box values 27.015um 35.860um 27.275um 36.120um
paint via1
box values 28.300um 41.120um 28.560um 41.380um
paint via1
box values 27.905um 36.780um 28.165um 37.040um
paint via1
box values 28.695um 35.860um 28.955um 36.120um
paint via1
box values 29.980um 41.580um 30.240um 41.840um
paint via1
box values 29.585um 36.320um 29.845um 36.580um
paint via1
box values 30.375um 35.860um 30.635um 36.120um
paint via1
box values 31.660um 41.580um 31.920um 41.840um
paint via1
box values 32.055um 36.320um 32.315um 36.580um
paint via1
box values 31.265um 35.860um 31.525um 36.120um
paint via1
box values 33.340um 41.120um 33.600um 41.380um
paint via1
box values 33.735um 36.780um 33.995um 37.040um
paint via1
box values 32.945um 35.860um 33.205um 36.120um
paint via1
box values 35.020um 42.500um 35.280um 42.760um
paint via1
box values 35.415um 35.860um 35.675um 36.120um
paint via1
box values 34.625um 35.860um 34.885um 36.120um
paint via1
box values 39.930um 42.040um 40.190um 42.300um
paint via1
box values 40.575um 36.320um 40.835um 36.580um
paint via1
box values 39.285um 37.240um 39.545um 37.500um
paint via1
box values 19.790um 51.350um 20.050um 51.610um
paint via1
box values 19.145um 44.220um 19.405um 44.480um
paint via1
box values 20.435um 44.680um 20.695um 44.940um
paint via1
box values 25.720um 50.890um 25.980um 51.150um
paint via1
box values 25.325um 43.300um 25.585um 43.560um
paint via1
box values 26.115um 43.300um 26.375um 43.560um
paint via1
box values 27.760um 49.970um 28.020um 50.230um
paint via1
box values 27.365um 44.220um 27.625um 44.480um
paint via1
box values 28.155um 43.300um 28.415um 43.560um
paint via1
box values 29.800um 50.430um 30.060um 50.690um
paint via1
box values 29.405um 43.760um 29.665um 44.020um
paint via1
box values 30.195um 43.300um 30.455um 43.560um
paint via1
box values 31.840um 50.430um 32.100um 50.690um
paint via1
box values 32.235um 43.760um 32.495um 44.020um
paint via1
box values 31.445um 43.300um 31.705um 43.560um
paint via1
box values 33.880um 49.970um 34.140um 50.230um
paint via1
box values 34.275um 44.220um 34.535um 44.480um
paint via1
box values 33.485um 43.300um 33.745um 43.560um
paint via1
box values 35.920um 50.890um 36.180um 51.150um
paint via1
box values 36.315um 43.300um 36.575um 43.560um
paint via1
box values 35.525um 43.300um 35.785um 43.560um
paint via1
box values 41.850um 51.350um 42.110um 51.610um
paint via1
box values 42.495um 43.760um 42.755um 44.020um
paint via1
box values 41.205um 44.680um 41.465um 44.940um
paint via1
box values 5.440um 64.080um 5.700um 64.340um
paint via1
box values 3.295um 53.070um 3.555um 53.330um
paint via1
box values 7.585um 52.150um 7.845um 52.410um
paint via1
box values 9.620um 64.540um 9.880um 64.800um
paint via1
box values 8.475um 54.910um 8.735um 55.170um
paint via1
box values 10.765um 52.610um 11.025um 52.870um
paint via1
box values 12.300um 63.620um 12.560um 63.880um
paint via1
box values 11.655um 54.450um 11.915um 54.710um
paint via1
box values 12.945um 52.150um 13.205um 52.410um
paint via1
box values 18.960um 65.000um 19.220um 65.260um
paint via1
box values 16.815um 52.150um 17.075um 52.410um
paint via1
box values 21.105um 52.150um 21.365um 52.410um
paint via1
box values 24.140um 64.080um 24.400um 64.340um
paint via1
box values 21.995um 53.530um 22.255um 53.790um
paint via1
box values 26.285um 52.150um 26.545um 52.410um
paint via1
box values 29.320um 64.080um 29.580um 64.340um
paint via1
box values 27.175um 55.370um 27.435um 55.630um
paint via1
box values 31.465um 52.150um 31.725um 52.410um
paint via1
box values 34.500um 64.080um 34.760um 64.340um
paint via1
box values 36.645um 55.370um 36.905um 55.630um
paint via1
box values 32.355um 52.150um 32.615um 52.410um
paint via1
box values 39.680um 64.080um 39.940um 64.340um
paint via1
box values 41.825um 53.990um 42.085um 54.250um
paint via1
box values 37.535um 52.150um 37.795um 52.410um
paint via1
box values 44.860um 65.000um 45.120um 65.260um
paint via1
box values 47.005um 52.150um 47.265um 52.410um
paint via1
box values 42.715um 52.150um 42.975um 52.410um
paint via1
box values 53.020um 64.080um 53.280um 64.340um
paint via1
box values 50.875um 52.610um 51.135um 52.870um
paint via1
box values 55.165um 52.150um 55.425um 52.410um
paint via1
box values 57.200um 64.540um 57.460um 64.800um
paint via1
box values 56.055um 53.070um 56.315um 53.330um
paint via1
box values 58.345um 52.610um 58.605um 52.870um
paint via1
box values 15.160um 76.970um 15.420um 77.230um
paint via1
box values 14.515um 66.720um 14.775um 66.980um
paint via1
box values 15.805um 66.260um 16.065um 66.520um
paint via1
box values 17.700um 76.970um 17.960um 77.230um
paint via1
box values 17.055um 67.180um 17.315um 67.440um
paint via1
box values 18.345um 66.260um 18.605um 66.520um
paint via1
box values 22.740um 76.510um 23.000um 76.770um
paint via1
box values 19.595um 67.640um 19.855um 67.900um
paint via1
box values 25.885um 66.260um 26.145um 66.520um
paint via1
box values 27.780um 76.970um 28.040um 77.230um
paint via1
box values 27.135um 68.560um 27.395um 68.820um
paint via1
box values 28.425um 66.260um 28.685um 66.520um
paint via1
box values 30.320um 76.970um 30.580um 77.230um
paint via1
box values 29.675um 68.100um 29.935um 68.360um
paint via1
box values 30.965um 66.260um 31.225um 66.520um
paint via1
box values 32.860um 76.050um 33.120um 76.310um
paint via1
box values 32.215um 65.800um 32.475um 66.060um
paint via1
box values 33.505um 68.560um 33.765um 68.820um
paint via1
box values 35.400um 76.510um 35.660um 76.770um
paint via1
box values 34.755um 65.800um 35.015um 66.060um
paint via1
box values 36.045um 68.100um 36.305um 68.360um
paint via1
box values 39.440um 76.510um 39.700um 76.770um
paint via1
box values 37.295um 68.100um 37.555um 68.360um
paint via1
box values 41.585um 66.260um 41.845um 66.520um
paint via1
box values 44.980um 76.510um 45.240um 76.770um
paint via1
box values 42.835um 67.640um 43.095um 67.900um
paint via1
box values 47.125um 66.260um 47.385um 66.520um
paint via1
box values 18.460um 87.100um 18.720um 87.360um
paint via1
box values 18.065um 78.230um 18.325um 78.490um
paint via1
box values 18.855um 78.690um 19.115um 78.950um
paint via1
box values 24.140um 87.560um 24.400um 87.820um
paint via1
box values 23.745um 77.770um 24.005um 78.030um
paint via1
box values 24.535um 77.770um 24.795um 78.030um
paint via1
box values 26.180um 87.100um 26.440um 87.360um
paint via1
box values 26.970um 87.100um 27.230um 87.360um
paint via1
box values 25.785um 78.690um 26.045um 78.950um
paint via1
box values 26.575um 78.230um 26.835um 78.490um
paint via1
box values 27.365um 78.690um 27.625um 78.950um
paint via1
box values 29.010um 87.100um 29.270um 87.360um
paint via1
box values 29.800um 87.100um 30.060um 87.360um
paint via1
box values 28.615um 79.150um 28.875um 79.410um
paint via1
box values 29.405um 79.610um 29.665um 79.870um
paint via1
box values 30.195um 79.150um 30.455um 79.410um
paint via1
box values 32.630um 87.100um 32.890um 87.360um
paint via1
box values 31.840um 87.100um 32.100um 87.360um
paint via1
box values 33.025um 79.150um 33.285um 79.410um
paint via1
box values 32.235um 79.610um 32.495um 79.870um
paint via1
box values 31.445um 79.150um 31.705um 79.410um
paint via1
box values 35.460um 87.100um 35.720um 87.360um
paint via1
box values 34.670um 87.100um 34.930um 87.360um
paint via1
box values 35.855um 78.690um 36.115um 78.950um
paint via1
box values 35.065um 78.230um 35.325um 78.490um
paint via1
box values 34.275um 78.690um 34.535um 78.950um
paint via1
box values 37.500um 87.560um 37.760um 87.820um
paint via1
box values 37.895um 77.770um 38.155um 78.030um
paint via1
box values 37.105um 77.770um 37.365um 78.030um
paint via1
box values 43.180um 87.100um 43.440um 87.360um
paint via1
box values 43.575um 78.230um 43.835um 78.490um
paint via1
box values 42.785um 78.690um 43.045um 78.950um
paint via1
box values 8.390um 97.440um 8.650um 97.700um
paint via1
box values 6.245um 88.360um 6.505um 88.620um
paint via1
box values 10.535um 88.360um 10.795um 88.620um
paint via1
box values 13.930um 96.980um 14.190um 97.240um
paint via1
box values 18.220um 96.980um 18.480um 97.240um
paint via1
box values 11.785um 89.280um 12.045um 89.540um
paint via1
box values 16.075um 88.360um 16.335um 88.620um
paint via1
box values 20.365um 89.280um 20.625um 89.540um
paint via1
box values 23.760um 96.980um 24.020um 97.240um
paint via1
box values 28.050um 96.980um 28.310um 97.240um
paint via1
box values 21.615um 88.820um 21.875um 89.080um
paint via1
box values 25.905um 88.360um 26.165um 88.620um
paint via1
box values 30.195um 88.820um 30.455um 89.080um
paint via1
box values 33.590um 96.980um 33.850um 97.240um
paint via1
box values 37.880um 96.980um 38.140um 97.240um
paint via1
box values 31.445um 89.280um 31.705um 89.540um
paint via1
box values 35.735um 88.360um 35.995um 88.620um
paint via1
box values 40.025um 89.280um 40.285um 89.540um
paint via1
box values 43.420um 96.980um 43.680um 97.240um
paint via1
box values 47.710um 96.980um 47.970um 97.240um
paint via1
box values 41.275um 88.820um 41.535um 89.080um
paint via1
box values 45.565um 88.360um 45.825um 88.620um
paint via1
box values 49.855um 88.820um 50.115um 89.080um
paint via1
box values 53.250um 97.440um 53.510um 97.700um
paint via1
box values 51.105um 88.360um 51.365um 88.620um
paint via1
box values 55.395um 88.360um 55.655um 88.620um
paint via1
box values 8.390um 107.320um 8.650um 107.580um
paint via1
box values 6.245um 98.240um 6.505um 98.500um
paint via1
box values 10.535um 98.240um 10.795um 98.500um
paint via1
box values 13.930um 106.860um 14.190um 107.120um
paint via1
box values 18.220um 106.860um 18.480um 107.120um
paint via1
box values 11.785um 98.700um 12.045um 98.960um
paint via1
box values 16.075um 98.240um 16.335um 98.500um
paint via1
box values 20.365um 98.700um 20.625um 98.960um
paint via1
box values 23.760um 106.860um 24.020um 107.120um
paint via1
box values 28.050um 106.860um 28.310um 107.120um
paint via1
box values 21.615um 99.160um 21.875um 99.420um
paint via1
box values 25.905um 98.240um 26.165um 98.500um
paint via1
box values 30.195um 99.160um 30.455um 99.420um
paint via1
box values 33.590um 106.860um 33.850um 107.120um
paint via1
box values 37.880um 106.860um 38.140um 107.120um
paint via1
box values 31.445um 98.700um 31.705um 98.960um
paint via1
box values 35.735um 98.240um 35.995um 98.500um
paint via1
box values 40.025um 98.700um 40.285um 98.960um
paint via1
box values 43.420um 106.860um 43.680um 107.120um
paint via1
box values 47.710um 106.860um 47.970um 107.120um
paint via1
box values 41.275um 99.160um 41.535um 99.420um
paint via1
box values 45.565um 98.240um 45.825um 98.500um
paint via1
box values 49.855um 99.160um 50.115um 99.420um
paint via1
box values 53.250um 107.320um 53.510um 107.580um
paint via1
box values 51.105um 98.240um 51.365um 98.500um
paint via1
box values 55.395um 98.240um 55.655um 98.500um
paint via1
box values 7.510um 118.800um 7.770um 119.060um
paint via1
box values 5.365um 108.120um 5.625um 108.380um
paint via1
box values 9.655um 108.120um 9.915um 108.380um
paint via1
box values 12.690um 118.340um 12.950um 118.600um
paint via1
box values 10.545um 109.040um 10.805um 109.300um
paint via1
box values 14.835um 108.580um 15.095um 108.840um
paint via1
box values 17.870um 118.340um 18.130um 118.600um
paint via1
box values 15.725um 109.960um 15.985um 110.220um
paint via1
box values 20.015um 110.420um 20.275um 110.680um
paint via1
box values 23.050um 118.340um 23.310um 118.600um
paint via1
box values 20.905um 110.880um 21.165um 111.140um
paint via1
box values 25.195um 109.500um 25.455um 109.760um
paint via1
box values 28.230um 118.340um 28.490um 118.600um
paint via1
box values 26.085um 109.040um 26.345um 109.300um
paint via1
box values 30.375um 108.580um 30.635um 108.840um
paint via1
box values 33.410um 118.340um 33.670um 118.600um
paint via1
box values 31.265um 109.040um 31.525um 109.300um
paint via1
box values 35.555um 108.580um 35.815um 108.840um
paint via1
box values 38.590um 118.340um 38.850um 118.600um
paint via1
box values 36.445um 109.960um 36.705um 110.220um
paint via1
box values 40.735um 110.420um 40.995um 110.680um
paint via1
box values 43.770um 118.340um 44.030um 118.600um
paint via1
box values 41.625um 110.880um 41.885um 111.140um
paint via1
box values 45.915um 109.500um 46.175um 109.760um
paint via1
box values 48.950um 118.340um 49.210um 118.600um
paint via1
box values 46.805um 109.040um 47.065um 109.300um
paint via1
box values 51.095um 108.580um 51.355um 108.840um
paint via1
box values 54.130um 118.800um 54.390um 119.060um
paint via1
box values 51.985um 108.120um 52.245um 108.380um
paint via1
box values 56.275um 108.120um 56.535um 108.380um
paint via1
box values 7.510um 130.280um 7.770um 130.540um
paint via1
box values 5.365um 119.600um 5.625um 119.860um
paint via1
box values 9.655um 119.600um 9.915um 119.860um
paint via1
box values 12.690um 129.820um 12.950um 130.080um
paint via1
box values 10.545um 120.520um 10.805um 120.780um
paint via1
box values 14.835um 120.060um 15.095um 120.320um
paint via1
box values 17.870um 129.820um 18.130um 130.080um
paint via1
box values 15.725um 121.440um 15.985um 121.700um
paint via1
box values 20.015um 121.900um 20.275um 122.160um
paint via1
box values 23.050um 129.820um 23.310um 130.080um
paint via1
box values 20.905um 122.360um 21.165um 122.620um
paint via1
box values 25.195um 120.980um 25.455um 121.240um
paint via1
box values 28.230um 129.820um 28.490um 130.080um
paint via1
box values 26.085um 120.520um 26.345um 120.780um
paint via1
box values 30.375um 120.060um 30.635um 120.320um
paint via1
box values 33.410um 129.820um 33.670um 130.080um
paint via1
box values 31.265um 120.520um 31.525um 120.780um
paint via1
box values 35.555um 120.060um 35.815um 120.320um
paint via1
box values 38.590um 129.820um 38.850um 130.080um
paint via1
box values 36.445um 121.440um 36.705um 121.700um
paint via1
box values 40.735um 121.900um 40.995um 122.160um
paint via1
box values 43.770um 129.820um 44.030um 130.080um
paint via1
box values 41.625um 122.360um 41.885um 122.620um
paint via1
box values 45.915um 120.980um 46.175um 121.240um
paint via1
box values 48.950um 129.820um 49.210um 130.080um
paint via1
box values 46.805um 120.520um 47.065um 120.780um
paint via1
box values 51.095um 120.060um 51.355um 120.320um
paint via1
box values 54.130um 130.280um 54.390um 130.540um
paint via1
box values 51.985um 119.600um 52.245um 119.860um
paint via1
box values 56.275um 119.600um 56.535um 119.860um
paint via1
box values 4.690um 131.080um 4.950um 131.340um
paint via1
box values 4.690um 161.580um 4.950um 161.840um
paint via1
box values 6.700um 131.540um 6.960um 131.800um
paint via1
box values 6.700um 161.120um 6.960um 161.380um
paint via1
box values 8.710um 132.000um 8.970um 132.260um
paint via1
box values 8.710um 160.660um 8.970um 160.920um
paint via1
box values 10.720um 132.460um 10.980um 132.720um
paint via1
box values 10.720um 160.200um 10.980um 160.460um
paint via1
box values 12.730um 131.540um 12.990um 131.800um
paint via1
box values 12.730um 159.740um 12.990um 160.000um
paint via1
box values 14.740um 132.000um 15.000um 132.260um
paint via1
box values 14.740um 159.280um 15.000um 159.540um
paint via1
box values 16.750um 131.540um 17.010um 131.800um
paint via1
box values 16.750um 159.740um 17.010um 160.000um
paint via1
box values 18.760um 132.000um 19.020um 132.260um
paint via1
box values 18.760um 159.280um 19.020um 159.540um
paint via1
box values 20.770um 131.540um 21.030um 131.800um
paint via1
box values 20.770um 159.740um 21.030um 160.000um
paint via1
box values 22.780um 132.000um 23.040um 132.260um
paint via1
box values 22.780um 159.280um 23.040um 159.540um
paint via1
box values 24.790um 132.460um 25.050um 132.720um
paint via1
box values 24.790um 158.820um 25.050um 159.080um
paint via1
box values 26.800um 132.000um 27.060um 132.260um
paint via1
box values 26.800um 159.740um 27.060um 160.000um
paint via1
box values 28.810um 132.460um 29.070um 132.720um
paint via1
box values 28.810um 159.280um 29.070um 159.540um
paint via1
box values 30.820um 131.540um 31.080um 131.800um
paint via1
box values 30.820um 158.820um 31.080um 159.080um
paint via1
box values 32.830um 132.460um 33.090um 132.720um
paint via1
box values 32.830um 160.660um 33.090um 160.920um
paint via1
box values 34.840um 132.000um 35.100um 132.260um
paint via1
box values 34.840um 161.120um 35.100um 161.380um
paint via1
box values 36.850um 131.540um 37.110um 131.800um
paint via1
box values 36.850um 160.200um 37.110um 160.460um
paint via1
box values 38.860um 132.000um 39.120um 132.260um
paint via1
box values 38.860um 160.660um 39.120um 160.920um
paint via1
box values 40.870um 131.540um 41.130um 131.800um
paint via1
box values 40.870um 161.120um 41.130um 161.380um
paint via1
box values 42.880um 132.000um 43.140um 132.260um
paint via1
box values 42.880um 160.660um 43.140um 160.920um
paint via1
box values 44.890um 131.540um 45.150um 131.800um
paint via1
box values 44.890um 161.120um 45.150um 161.380um
paint via1
box values 46.900um 132.000um 47.160um 132.260um
paint via1
box values 46.900um 160.660um 47.160um 160.920um
paint via1
box values 48.910um 131.540um 49.170um 131.800um
paint via1
box values 48.910um 161.120um 49.170um 161.380um
paint via1
box values 50.920um 131.080um 51.180um 131.340um
paint via1
box values 50.920um 160.200um 51.180um 160.460um
paint via1
box values 52.930um 131.080um 53.190um 131.340um
paint via1
box values 52.930um 160.660um 53.190um 160.920um
paint via1
box values 54.940um 131.080um 55.200um 131.340um
paint via1
box values 54.940um 161.120um 55.200um 161.380um
paint via1
box values 56.950um 131.080um 57.210um 131.340um
paint via1
box values 56.950um 161.580um 57.210um 161.840um
paint via1
box values 17.445um 3.370um 17.705um 3.630um
paint via1
box values 23.005um 3.370um 23.265um 3.630um
paint via1
box values 25.625um 2.910um 25.885um 3.170um
paint via1
box values 29.675um 2.910um 29.935um 3.170um
paint via1
box values 31.965um 2.910um 32.225um 3.170um
paint via1
box values 36.015um 2.910um 36.275um 3.170um
paint via1
box values 38.635um 3.370um 38.895um 3.630um
paint via1
box values 44.195um 3.370um 44.455um 3.630um
paint via1
box values 8.205um 13.810um 8.465um 14.070um
paint via1
box values 19.925um 13.810um 20.185um 14.070um
paint via1
box values 22.545um 13.350um 22.805um 13.610um
paint via1
box values 29.675um 13.350um 29.935um 13.610um
paint via1
box values 31.965um 13.350um 32.225um 13.610um
paint via1
box values 39.095um 13.350um 39.355um 13.610um
paint via1
box values 41.715um 13.810um 41.975um 14.070um
paint via1
box values 53.435um 13.810um 53.695um 14.070um
paint via1
box values 13.725um 25.730um 13.985um 25.990um
paint via1
box values 21.325um 25.730um 21.585um 25.990um
paint via1
box values 23.945um 25.270um 24.205um 25.530um
paint via1
box values 29.675um 25.270um 29.935um 25.530um
paint via1
box values 31.965um 25.270um 32.225um 25.530um
paint via1
box values 37.695um 25.270um 37.955um 25.530um
paint via1
box values 40.315um 25.730um 40.575um 25.990um
paint via1
box values 47.915um 25.730um 48.175um 25.990um
paint via1
box values 20.275um 35.860um 20.535um 36.120um
paint via1
box values 23.145um 35.860um 23.405um 36.120um
paint via1
box values 25.435um 35.860um 25.695um 36.120um
paint via1
box values 36.205um 35.860um 36.465um 36.120um
paint via1
box values 38.495um 35.860um 38.755um 36.120um
paint via1
box values 41.365um 35.860um 41.625um 36.120um
paint via1
box values 18.175um 43.300um 18.435um 43.560um
paint via1
box values 21.405um 43.300um 21.665um 43.560um
paint via1
box values 24.355um 43.300um 24.615um 43.560um
paint via1
box values 37.285um 43.300um 37.545um 43.560um
paint via1
box values 40.235um 43.300um 40.495um 43.560um
paint via1
box values 43.465um 43.300um 43.725um 43.560um
paint via1
box values 2.505um 52.150um 2.765um 52.410um
paint via1
box values 13.735um 52.150um 13.995um 52.410um
paint via1
box values 16.025um 52.150um 16.285um 52.410um
paint via1
box values 47.795um 52.150um 48.055um 52.410um
paint via1
box values 50.085um 52.150um 50.345um 52.410um
paint via1
box values 59.135um 52.150um 59.395um 52.410um
paint via1
box values 13.545um 66.260um 13.805um 66.520um
paint via1
box values 48.095um 66.260um 48.355um 66.520um
paint via1
box values 17.095um 77.770um 17.355um 78.030um
paint via1
box values 19.825um 77.770um 20.085um 78.030um
paint via1
box values 22.775um 77.770um 23.035um 78.030um
paint via1
box values 38.865um 77.770um 39.125um 78.030um
paint via1
box values 41.815um 77.770um 42.075um 78.030um
paint via1
box values 44.545um 77.770um 44.805um 78.030um
paint via1
box values 5.275um 88.360um 5.535um 88.620um
paint via1
box values 56.365um 88.360um 56.625um 88.620um
paint via1
box values 4.575um 108.120um 4.835um 108.380um
paint via1
box values 57.065um 108.120um 57.325um 108.380um
paint via1
box values 3.340um 131.080um 3.600um 131.340um
paint via1
box values 58.300um 131.080um 58.560um 131.340um
paint via1
box values 30.810um 118.790um 31.090um 119.070um
paint via2
box values 30.810um 119.590um 31.090um 119.870um
paint via2
box values 30.810um 108.110um 31.090um 108.390um
paint via2
box values 3.610um 2.900um 3.890um 3.180um
paint via2
box values 3.610um 13.340um 3.890um 13.620um
paint via2
box values 3.610um 25.260um 3.890um 25.540um
paint via2
box values 3.610um 35.850um 3.890um 36.130um
paint via2
box values 3.610um 42.490um 3.890um 42.770um
paint via2
box values 3.610um 51.340um 3.890um 51.620um
paint via2
box values 3.610um 52.140um 3.890um 52.420um
paint via2
box values 3.610um 64.990um 3.890um 65.270um
paint via2
box values 3.610um 65.790um 3.890um 66.070um
paint via2
box values 3.610um 108.110um 3.890um 108.390um
paint via2
box values 3.610um 130.270um 3.890um 130.550um
paint via2
box values 3.610um 131.070um 3.890um 131.350um
paint via2
box values 3.610um 161.570um 3.890um 161.850um
paint via2
box values 58.010um 2.900um 58.290um 3.180um
paint via2
box values 58.010um 13.340um 58.290um 13.620um
paint via2
box values 58.010um 25.260um 58.290um 25.540um
paint via2
box values 58.010um 35.850um 58.290um 36.130um
paint via2
box values 58.010um 42.490um 58.290um 42.770um
paint via2
box values 58.010um 51.340um 58.290um 51.620um
paint via2
box values 58.010um 52.140um 58.290um 52.420um
paint via2
box values 58.010um 64.990um 58.290um 65.270um
paint via2
box values 58.010um 65.790um 58.290um 66.070um
paint via2
box values 58.010um 108.110um 58.290um 108.390um
paint via2
box values 58.010um 130.270um 58.290um 130.550um
paint via2
box values 58.010um 131.070um 58.290um 131.350um
paint via2
box values 58.010um 161.570um 58.290um 161.850um
paint via2
box values 30.810um 97.430um 31.090um 97.710um
paint via2
box values 30.810um 98.230um 31.090um 98.510um
paint via2
box values 30.810um 88.350um 31.090um 88.630um
paint via2
box values 4.410um 3.360um 4.690um 3.640um
paint via2
box values 4.410um 13.800um 4.690um 14.080um
paint via2
box values 4.410um 25.720um 4.690um 26.000um
paint via2
box values 4.410um 42.030um 4.690um 42.310um
paint via2
box values 4.410um 43.290um 4.690um 43.570um
paint via2
box values 4.410um 50.880um 4.690um 51.160um
paint via2
box values 4.410um 66.250um 4.690um 66.530um
paint via2
box values 4.410um 77.760um 4.690um 78.040um
paint via2
box values 4.410um 87.550um 4.690um 87.830um
paint via2
box values 4.410um 88.350um 4.690um 88.630um
paint via2
box values 4.410um 107.310um 4.690um 107.590um
paint via2
box values 57.210um 3.360um 57.490um 3.640um
paint via2
box values 57.210um 13.800um 57.490um 14.080um
paint via2
box values 57.210um 25.720um 57.490um 26.000um
paint via2
box values 57.210um 42.030um 57.490um 42.310um
paint via2
box values 57.210um 43.290um 57.490um 43.570um
paint via2
box values 57.210um 50.880um 57.490um 51.160um
paint via2
box values 57.210um 66.250um 57.490um 66.530um
paint via2
box values 57.210um 77.760um 57.490um 78.040um
paint via2
box values 57.210um 87.550um 57.490um 87.830um
paint via2
box values 57.210um 88.350um 57.490um 88.630um
paint via2
box values 57.210um 107.310um 57.490um 107.590um
paint via2
box values 5.210um 53.520um 5.490um 53.800um
paint via2
box values 5.210um 64.070um 5.490um 64.350um
paint via2
box values 56.410um 53.520um 56.690um 53.800um
paint via2
box values 56.410um 64.070um 56.690um 64.350um
paint via2
box values 6.010um 24.460um 6.290um 24.740um
paint via2
box values 6.010um 53.980um 6.290um 54.260um
paint via2
box values 6.010um 66.710um 6.290um 66.990um
paint via2
box values 6.010um 76.960um 6.290um 77.240um
paint via2
box values 55.610um 24.460um 55.890um 24.740um
paint via2
box values 55.610um 53.980um 55.890um 54.260um
paint via2
box values 55.610um 66.710um 55.890um 66.990um
paint via2
box values 55.610um 76.960um 55.890um 77.240um
paint via2
box values 6.810um 24.000um 7.090um 24.280um
paint via2
box values 6.810um 54.440um 7.090um 54.720um
paint via2
box values 6.810um 63.610um 7.090um 63.890um
paint via2
box values 6.810um 67.170um 7.090um 67.450um
paint via2
box values 54.810um 24.000um 55.090um 24.280um
paint via2
box values 54.810um 54.440um 55.090um 54.720um
paint via2
box values 54.810um 63.610um 55.090um 63.890um
paint via2
box values 54.810um 67.170um 55.090um 67.450um
paint via2
box values 26.810um 26.180um 27.090um 26.460um
paint via2
box values 26.810um 37.230um 27.090um 37.510um
paint via2
box values 26.810um 41.110um 27.090um 41.390um
paint via2
box values 26.810um 44.670um 27.090um 44.950um
paint via2
box values 26.810um 49.960um 27.090um 50.240um
paint via2
box values 26.810um 55.360um 27.090um 55.640um
paint via2
box values 34.810um 26.180um 35.090um 26.460um
paint via2
box values 34.810um 37.230um 35.090um 37.510um
paint via2
box values 34.810um 41.570um 35.090um 41.850um
paint via2
box values 34.810um 44.670um 35.090um 44.950um
paint via2
box values 34.810um 50.420um 35.090um 50.700um
paint via2
box values 34.810um 55.360um 35.090um 55.640um
paint via2
box values 37.210um 35.050um 37.490um 35.330um
paint via2
box values 37.210um 36.310um 37.490um 36.590um
paint via2
box values 37.210um 43.750um 37.490um 44.030um
paint via2
box values 24.410um 35.050um 24.690um 35.330um
paint via2
box values 24.410um 36.770um 24.690um 37.050um
paint via2
box values 24.410um 44.210um 24.690um 44.490um
paint via2
box values 39.610um 23.540um 39.890um 23.820um
paint via2
box values 39.610um 26.640um 39.890um 26.920um
paint via2
box values 39.610um 34.590um 39.890um 34.870um
paint via2
box values 22.010um 23.540um 22.290um 23.820um
paint via2
box values 22.010um 26.640um 22.290um 26.920um
paint via2
box values 22.010um 34.130um 22.290um 34.410um
paint via2
box values 39.610um 12.540um 39.890um 12.820um
paint via2
box values 39.610um 14.720um 39.890um 15.000um
paint via2
box values 22.010um 12.540um 22.290um 12.820um
paint via2
box values 22.010um 14.720um 22.290um 15.000um
paint via2
box values 42.010um 4.280um 42.290um 4.560um
paint via2
box values 42.010um 12.080um 42.290um 12.360um
paint via2
box values 19.610um 4.280um 19.890um 4.560um
paint via2
box values 19.610um 12.080um 19.890um 12.360um
paint via2
box values 44.410um 3.820um 44.690um 4.100um
paint via2
box values 44.410um 87.090um 44.690um 87.370um
paint via2
box values 17.210um 3.820um 17.490um 4.100um
paint via2
box values 17.210um 87.090um 17.490um 87.370um
paint via2
box values 26.010um 98.690um 26.290um 98.970um
paint via2
box values 26.010um 88.810um 26.290um 89.090um
paint via2
box values 30.010um 79.600um 30.290um 79.880um
paint via2
box values 30.010um 88.810um 30.290um 89.090um
paint via2
box values 35.610um 99.150um 35.890um 99.430um
paint via2
box values 35.610um 89.270um 35.890um 89.550um
paint via2
box values 31.610um 78.220um 31.890um 78.500um
paint via2
box values 31.610um 89.270um 31.890um 89.550um
paint via2
box values 28.410um 120.510um 28.690um 120.790um
paint via2
box values 28.410um 109.030um 28.690um 109.310um
paint via2
box values 30.010um 96.970um 30.290um 97.250um
paint via2
box values 30.010um 106.850um 30.290um 107.130um
paint via2
box values 29.210um 79.140um 29.490um 79.420um
paint via2
box values 29.210um 106.850um 29.490um 107.130um
paint via2
box values 29.210um 109.030um 29.490um 109.310um
paint via2
box values 28.410um 53.060um 28.690um 53.340um
paint via2
box values 28.410um 67.630um 28.690um 67.910um
paint via2
box values 28.410um 76.500um 28.690um 76.780um
paint via2
box values 28.410um 87.090um 28.690um 87.370um
paint via2
box values 33.210um 120.050um 33.490um 120.330um
paint via2
box values 33.210um 108.570um 33.490um 108.850um
paint via2
box values 32.410um 76.500um 32.690um 76.780um
paint via2
box values 32.410um 108.570um 32.690um 108.850um
paint via2
box values 32.410um 160.190um 32.690um 160.470um
paint via2
box values 30.010um 118.330um 30.290um 118.610um
paint via2
box values 30.010um 129.810um 30.290um 130.090um
paint via2
box values 36.410um 53.060um 36.690um 53.340um
paint via2
box values 36.410um 67.630um 36.690um 67.910um
paint via2
box values 36.410um 129.810um 36.690um 130.090um
paint via2
box values 34.010um 76.040um 34.290um 76.320um
paint via2
box values 26.810um 64.530um 27.090um 64.810um
paint via2
box values 26.810um 68.550um 27.090um 68.830um
paint via2
box values 31.610um 121.890um 31.890um 122.170um
paint via2
box values 31.610um 109.490um 31.890um 109.770um
paint via2
box values 27.610um 109.490um 27.890um 109.770um
paint via2
box values 27.610um 160.650um 27.890um 160.930um
paint via2
box values 35.610um 120.970um 35.890um 121.250um
paint via2
box values 35.610um 110.410um 35.890um 110.690um
paint via2
box values 26.810um 110.410um 27.090um 110.690um
paint via2
box values 26.810um 161.110um 27.090um 161.390um
paint via2
box values 34.810um 122.350um 35.090um 122.630um
paint via2
box values 34.810um 109.950um 35.090um 110.230um
paint via2
box values 37.210um 78.220um 37.490um 78.500um
paint via2
box values 37.210um 109.950um 37.490um 110.230um
paint via2
box values 26.010um 121.430um 26.290um 121.710um
paint via2
box values 26.010um 110.870um 26.290um 111.150um
paint via2
box values 24.410um 78.220um 24.690um 78.500um
paint via2
box values 24.410um 110.870um 24.690um 111.150um
paint via2
box values 35.610um 64.530um 35.890um 64.810um
paint via2
box values 35.610um 68.090um 35.890um 68.370um
paint via2
box values 38.010um 54.900um 38.290um 55.180um
paint via2
box values 38.010um 68.090um 38.290um 68.370um
paint via2
box values 38.010um 76.500um 38.290um 76.780um
paint via2
box values 50.010um 131.990um 50.290um 132.270um
paint via2
box values 50.010um 160.650um 50.290um 160.930um
paint via2
box values 51.610um 131.530um 51.890um 131.810um
paint via2
box values 51.610um 161.110um 51.890um 161.390um
paint via2
box values 1.000um 1.000um 60.900um 1.290um
paint mvpsd
box values 1.000um 163.460um 60.900um 163.750um
paint mvpsd
box values 1.000um 1.000um 1.290um 163.750um
paint mvpsd
box values 60.610um 1.000um 60.900um 163.750um
paint mvpsd
box values 1.060um 1.060um 60.840um 1.230um
paint li
box values 1.060um 163.520um 60.840um 163.690um
paint li
box values 1.060um 1.060um 1.230um 163.690um
paint li
box values 60.670um 1.060um 60.840um 163.690um
paint li
box values 1.000um 1.000um 1.290um 1.290um
paint li
box values 1.030um 1.000um 1.260um 1.290um
paint m1
box values 60.610um 1.000um 60.900um 1.290um
paint li
box values 60.640um 1.000um 60.870um 1.290um
paint m1
box values 1.000um 1.000um 60.900um 1.290um
paint m1
box values 1.000um 163.460um 60.900um 163.750um
paint m1
box values 1.000um 1.000um 1.290um 163.750um
paint m1
box values 60.610um 1.000um 60.900um 163.750um
paint m1
box values 3.565um 0.995um 4.510um 1.295um
paint m2
box values 57.965um 0.995um 58.910um 1.295um
paint m2
box values 1.600um 1.060um 60.300um 1.230um
paint mvpsc
box values 1.600um 163.520um 60.300um 163.690um
paint mvpsc
box values 1.060um 1.600um 1.230um 163.150um
paint mvpsc
box values 60.670um 1.600um 60.840um 163.150um
paint mvpsc
box values 1.060um 1.060um 1.230um 1.230um
paint mcon
box values 60.670um 1.060um 60.840um 1.230um
paint mcon
box values 1.600um 1.060um 60.300um 1.230um
paint mcon
box values 1.600um 163.520um 60.300um 163.690um
paint mcon
box values 1.060um 1.600um 1.230um 163.150um
paint mcon
box values 60.670um 1.600um 60.840um 163.150um
paint mcon
box values 3.610um 1.005um 3.890um 1.285um
paint via2
box values 4.220um 1.015um 4.480um 1.275um
paint via1
box values 58.010um 1.005um 58.290um 1.285um
paint via2
box values 58.620um 1.015um 58.880um 1.275um
paint via1

box values 3.550um 0.000um 3.950um 0.600um
label vss c metal3
port make 2
box values 4.350um 0.000um 4.750um 0.600um
label vdda c metal3
port make 1
box values 5.150um 0.000um 5.550um 0.600um
label ibias c metal3
port make 9
box values 26.750um 0.000um 27.150um 0.600um
label inp c metal3
port make 3
box values 34.750um 0.000um 35.150um 0.600um
label inn c metal3
port make 4
box values 44.350um 0.000um 44.750um 0.600um
label drvn c metal3
port make 8
box values 17.150um 0.000um 17.550um 0.600um
label drvp c metal3
port make 7
box values 33.950um 164.150um 34.350um 164.750um
label vref c metal3
port make 10
box values 37.150um 164.150um 37.550um 164.750um
label sump c metal3
port make 5
box values 24.350um 164.150um 24.750um 164.750um
label sumn c metal3
port make 6

gds write [file join $root build/gds/current_comparator.gds]
quit -noprompt
