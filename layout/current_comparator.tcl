# current_comparator layout, written by arrhythmic_sizer
if {[file tail [pwd]] ne "magic"} {
    puts stderr "run this script from build/magic"
    exit 1
}
set root [file normalize ../..]
drc off
load current_comparator
box values 0 0 0 0

box values 9.910um 6.170um 9.910um 6.170um
set params [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set params w 2.6
dict set params l 2.6
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 clp_0 {*}$params
box values 18.690um 5.760um 18.690um 5.760um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 4
dict set params l 0.5
dict set params nf 2
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mdbp {*}$params
box values 21.520um 5.760um 21.520um 5.760um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 4
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mebp {*}$params
box values 23.560um 5.760um 23.560um 5.760um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 4
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mxpp {*}$params
box values 28.910um 5.760um 28.910um 5.760um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 4
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mdap {*}$params
box values 30.590um 5.760um 30.590um 5.760um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 2
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 meap {*}$params
box values 32.270um 5.760um 32.270um 5.760um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 2
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mxnp {*}$params
box values 36.930um 5.760um 36.930um 5.760um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 2
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mxnn {*}$params
select cell mxnn
sideways
select clear
box values 38.610um 5.760um 38.610um 5.760um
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
box values 40.290um 5.760um 40.290um 5.760um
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
box values 45.280um 5.760um 45.280um 5.760um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 4
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mxpn {*}$params
select cell mxpn
sideways
select clear
box values 47.320um 5.760um 47.320um 5.760um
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
box values 49.360um 5.760um 49.360um 5.760um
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
box values 55.910um 6.170um 55.910um 6.170um
set params [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
dict set params w 2.6
dict set params l 2.6
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 cln_0 {*}$params
select cell cln_0
sideways
select clear
box values 13.170um 16.350um 13.170um 16.350um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5.3333
dict set params l 1
dict set params nf 6
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mspp {*}$params
box values 22.160um 16.350um 22.160um 16.350um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 2
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mwpp {*}$params
box values 27.510um 16.350um 27.510um 16.350um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 1
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mwnp {*}$params
box values 29.190um 16.350um 29.190um 16.350um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5.3333
dict set params l 1
dict set params nf 3
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 msnp {*}$params
box values 36.930um 16.350um 36.930um 16.350um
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
box values 41.690um 16.350um 41.690um 16.350um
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
box values 46.680um 16.350um 46.680um 16.350um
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
box values 48.720um 16.350um 48.720um 16.350um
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
box values 18.690um 28.270um 18.690um 28.270um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 4
dict set params l 0.5
dict set params nf 2
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mfpp {*}$params
box values 21.520um 28.270um 21.520um 28.270um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 2
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mlap {*}$params
box values 23.560um 28.270um 23.560um 28.270um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 2
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mlbp {*}$params
box values 28.910um 28.270um 28.910um 28.270um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 4
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mfnp {*}$params
box values 30.590um 28.270um 30.590um 28.270um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 1
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mlcp {*}$params
box values 32.270um 28.270um 32.270um 28.270um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 1
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mldp {*}$params
box values 36.930um 28.270um 36.930um 28.270um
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
box values 38.610um 28.270um 38.610um 28.270um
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
box values 40.290um 28.270um 40.290um 28.270um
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
box values 45.280um 28.270um 45.280um 28.270um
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
box values 47.320um 28.270um 47.320um 28.270um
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
box values 49.360um 28.270um 49.360um 28.270um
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
box values 25.240um 38.860um 25.240um 38.860um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 0.42
dict set params l 1
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mtnp {*}$params
box values 30.400um 38.860um 30.400um 38.860um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 0.63
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 inputs_dummy0 {*}$params
box values 32.080um 38.860um 32.080um 38.860um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 0.63
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 miap_0 {*}$params
box values 33.760um 38.860um 33.760um 38.860um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 0.63
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mian_0 {*}$params
box values 35.440um 38.860um 35.440um 38.860um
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
box values 37.120um 38.860um 37.120um 38.860um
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
box values 38.800um 38.860um 38.800um 38.860um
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
box values 43.460um 38.860um 43.460um 38.860um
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
box values 23.140um 46.300um 23.140um 46.300um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 0.42
dict set params l 1
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mtpp {*}$params
box values 29.320um 46.300um 29.320um 46.300um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 1.8
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 inverters_dummy0 {*}$params
box values 31.360um 46.300um 31.360um 46.300um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 1.8
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mibp_0 {*}$params
box values 33.400um 46.300um 33.400um 46.300um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 1.8
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mibn_0 {*}$params
box values 35.440um 46.300um 35.440um 46.300um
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
box values 37.480um 46.300um 37.480um 46.300um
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
box values 39.520um 46.300um 39.520um 46.300um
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
box values 45.200um 46.300um 45.200um 46.300um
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
box values 10.060um 56.530um 10.060um 56.530um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mot_0 {*}$params
box values 15.240um 56.530um 15.240um 56.530um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 2
dict set params l 1
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mbn {*}$params
box values 20.400um 56.530um 20.400um 56.530um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mirror_dummy0 {*}$params
box values 25.580um 56.530um 25.580um 56.530um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mbi_0 {*}$params
box values 30.760um 56.530um 30.760um 56.530um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 3.75
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mhp_0 {*}$params
box values 35.940um 56.530um 35.940um 56.530um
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
box values 41.120um 56.530um 41.120um 56.530um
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
box values 46.300um 56.530um 46.300um 56.530um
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
box values 54.460um 56.530um 54.460um 56.530um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 4
dict set params l 2
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 moa {*}$params
box values 57.640um 56.530um 57.640um 56.530um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 4
dict set params l 2
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mob {*}$params
box values 22.280um 69.720um 22.280um 69.720um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 4
dict set params l 1
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mbp {*}$params
box values 24.820um 69.720um 24.820um 69.720um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 4
dict set params l 1
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mbq {*}$params
box values 27.360um 69.720um 27.360um 69.720um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 2
dict set params l 1
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mua {*}$params
box values 29.900um 69.720um 29.900um 69.720um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 2
dict set params l 1
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mub {*}$params
box values 32.440um 69.720um 32.440um 69.720um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 4
dict set params l 1
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mfa {*}$params
box values 34.980um 69.720um 34.980um 69.720um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 4
dict set params l 1
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mfb {*}$params
box values 37.520um 69.720um 37.520um 69.720um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 4
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 moc {*}$params
box values 43.060um 69.720um 43.060um 69.720um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 4
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mod {*}$params
box values 23.640um 80.310um 23.640um 80.310um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 2
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mswp {*}$params
box values 29.320um 80.310um 29.320um 80.310um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 6
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 cascodes_dummy0 {*}$params
box values 31.360um 80.310um 31.360um 80.310um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 6
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mcs_0 {*}$params
box values 33.400um 80.310um 33.400um 80.310um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 6
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mcd_0 {*}$params
box values 35.440um 80.310um 35.440um 80.310um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 6
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mcd_1 {*}$params
select cell mcd_1
sideways
select clear
box values 37.480um 80.310um 37.480um 80.310um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 6
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mcs_1 {*}$params
select cell mcs_1
sideways
select clear
box values 39.520um 80.310um 39.520um 80.310um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 6
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 cascodes_dummy1 {*}$params
select cell cascodes_dummy1
sideways
select clear
box values 45.200um 80.310um 45.200um 80.310um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 2
dict set params l 0.5
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mswn {*}$params
select cell mswn
sideways
select clear
box values 8.580um 91.980um 8.580um 91.980um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 2
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 source_dummy0 {*}$params
box values 12.120um 91.980um 12.120um 91.980um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 2
dict set params nf 2
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mds_0 {*}$params
box values 17.950um 91.980um 17.950um 91.980um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 2
dict set params nf 2
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mpd_0 {*}$params
box values 23.780um 91.980um 23.780um 91.980um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 2
dict set params nf 2
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mds_1 {*}$params
box values 29.610um 91.980um 29.610um 91.980um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 2
dict set params nf 2
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mpd_1 {*}$params
box values 35.440um 91.980um 35.440um 91.980um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 2
dict set params nf 2
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mpd_2 {*}$params
box values 41.270um 91.980um 41.270um 91.980um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 2
dict set params nf 2
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mds_2 {*}$params
box values 47.100um 91.980um 47.100um 91.980um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 2
dict set params nf 2
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mpd_3 {*}$params
box values 52.930um 91.980um 52.930um 91.980um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 2
dict set params nf 2
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 mds_3 {*}$params
box values 58.760um 91.980um 58.760um 91.980um
set params [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 2
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 source_dummy1 {*}$params
box values 9.540um 104.490um 9.540um 104.490um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 sinks_dummy0 {*}$params
box values 14.720um 104.490um 14.720um 104.490um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mr_0 {*}$params
box values 19.900um 104.490um 19.900um 104.490um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mkp_0 {*}$params
box values 25.080um 104.490um 25.080um 104.490um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mkn_0 {*}$params
box values 30.260um 104.490um 30.260um 104.490um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mr_1 {*}$params
box values 35.440um 104.490um 35.440um 104.490um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mr_2 {*}$params
box values 40.620um 104.490um 40.620um 104.490um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mkp_1 {*}$params
box values 45.800um 104.490um 45.800um 104.490um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mkn_1 {*}$params
box values 50.980um 104.490um 50.980um 104.490um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mr_3 {*}$params
box values 56.160um 104.490um 56.160um 104.490um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 sinks_dummy1 {*}$params
box values 9.540um 115.180um 9.540um 115.180um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 sinks_dummy2 {*}$params
box values 14.720um 115.180um 14.720um 115.180um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mr_4 {*}$params
box values 19.900um 115.180um 19.900um 115.180um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mkn_2 {*}$params
box values 25.080um 115.180um 25.080um 115.180um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mkp_2 {*}$params
box values 30.260um 115.180um 30.260um 115.180um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mr_5 {*}$params
box values 35.440um 115.180um 35.440um 115.180um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mr_6 {*}$params
box values 40.620um 115.180um 40.620um 115.180um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mkn_3 {*}$params
box values 45.800um 115.180um 45.800um 115.180um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mkp_3 {*}$params
box values 50.980um 115.180um 50.980um 115.180um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 mr_7 {*}$params
box values 56.160um 115.180um 56.160um 115.180um
set params [sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults]
dict set params w 5
dict set params l 4
dict set params nf 1
dict set params guard 0
dict set params topc 1
dict set params botc 0
magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 sinks_dummy3 {*}$params
box values 3.280um 126.990um 3.280um 126.990um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 chains_dummy0 {*}$params
box values 5.290um 126.990um 5.290um 126.990um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rkp_0 {*}$params
box values 7.300um 126.990um 7.300um 126.990um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rkn_0 {*}$params
box values 9.310um 126.990um 9.310um 126.990um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rr_0 {*}$params
box values 11.320um 126.990um 11.320um 126.990um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 9.76
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rc_0 {*}$params
box values 13.330um 126.990um 13.330um 126.990um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rkp_1 {*}$params
box values 15.340um 126.990um 15.340um 126.990um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rkn_1 {*}$params
box values 17.350um 126.990um 17.350um 126.990um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rkp_2 {*}$params
box values 19.360um 126.990um 19.360um 126.990um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rkn_2 {*}$params
box values 21.370um 126.990um 21.370um 126.990um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rr_1 {*}$params
box values 23.380um 126.990um 23.380um 126.990um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rkp_3 {*}$params
box values 25.390um 126.990um 25.390um 126.990um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rkn_3 {*}$params
box values 27.400um 126.990um 27.400um 126.990um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 9.76
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rc_1 {*}$params
box values 29.410um 126.990um 29.410um 126.990um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rkp_4 {*}$params
box values 31.420um 126.990um 31.420um 126.990um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rkn_4 {*}$params
box values 33.430um 126.990um 33.430um 126.990um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rr_2 {*}$params
box values 35.440um 126.990um 35.440um 126.990um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 9.76
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rc_2 {*}$params
box values 37.450um 126.990um 37.450um 126.990um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rkn_5 {*}$params
box values 39.460um 126.990um 39.460um 126.990um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rkp_5 {*}$params
box values 41.470um 126.990um 41.470um 126.990um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 9.76
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rc_3 {*}$params
box values 43.480um 126.990um 43.480um 126.990um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rkn_6 {*}$params
box values 45.490um 126.990um 45.490um 126.990um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rkp_6 {*}$params
box values 47.500um 126.990um 47.500um 126.990um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rr_3 {*}$params
box values 49.510um 126.990um 49.510um 126.990um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rkn_7 {*}$params
box values 51.520um 126.990um 51.520um 126.990um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rkp_7 {*}$params
box values 53.530um 126.990um 53.530um 126.990um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rkn_8 {*}$params
box values 55.540um 126.990um 55.540um 126.990um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rkp_8 {*}$params
box values 57.550um 126.990um 57.550um 126.990um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 9.76
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rc_4 {*}$params
box values 59.560um 126.990um 59.560um 126.990um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rr_4 {*}$params
box values 61.570um 126.990um 61.570um 126.990um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rkn_9 {*}$params
box values 63.580um 126.990um 63.580um 126.990um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rkp_9 {*}$params
box values 65.590um 126.990um 65.590um 126.990um
set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
dict set params l 19.52
dict set params guard 0
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 chains_dummy1 {*}$params

box values 28.200um 88.240um 42.080um 90.860um
paint nwell
box values 42.080um 79.190um 44.080um 84.240um
paint nwell
box values 26.200um 79.190um 28.200um 84.240um
paint nwell
box values 42.080um 45.180um 44.080um 48.650um
paint nwell
box values 26.200um 45.180um 28.200um 48.650um
paint nwell
box values 7.460um 90.860um 62.820um 98.910um
paint nwell
box values 44.080um 79.190um 47.760um 84.240um
paint nwell
box values 28.200um 79.190um 42.080um 88.240um
paint nwell
box values 22.520um 79.190um 26.200um 84.240um
paint nwell
box values 21.160um 68.600um 49.120um 75.650um
paint nwell
box values 44.080um 45.180um 48.260um 48.650um
paint nwell
box values 28.200um 45.180um 42.080um 50.030um
paint nwell
box values 22.020um 45.180um 26.200um 48.650um
paint nwell
box values 44.160um 27.150um 52.710um 34.200um
paint nwell
box values 17.570um 27.150um 26.120um 34.200um
paint nwell
box values 45.560um 15.230um 58.230um 23.610um
paint nwell
box values 12.050um 15.230um 24.720um 23.610um
paint nwell
box values 44.160um 4.640um 52.710um 11.690um
paint nwell
box values 17.570um 4.640um 26.120um 11.690um
paint nwell
box values 17.900um 4.970um 25.790um 5.260um
paint mvnsd
box values 17.900um 11.070um 25.790um 11.360um
paint mvnsd
box values 17.900um 4.970um 18.190um 11.360um
paint mvnsd
box values 25.500um 4.970um 25.790um 11.360um
paint mvnsd
box values 17.960um 5.030um 25.730um 5.200um
paint li
box values 17.960um 11.130um 25.730um 11.300um
paint li
box values 17.960um 5.030um 18.130um 11.300um
paint li
box values 25.560um 5.030um 25.730um 11.300um
paint li
box values 17.900um 4.970um 18.190um 5.260um
paint li
box values 17.930um 4.970um 18.160um 5.260um
paint m1
box values 25.500um 4.970um 25.790um 5.260um
paint li
box values 25.530um 4.970um 25.760um 5.260um
paint m1
box values 28.120um 4.970um 34.140um 5.260um
paint mvpsd
box values 28.120um 10.830um 34.140um 11.120um
paint mvpsd
box values 28.120um 4.970um 28.410um 11.120um
paint mvpsd
box values 33.850um 4.970um 34.140um 11.120um
paint mvpsd
box values 28.180um 5.030um 34.080um 5.200um
paint li
box values 28.180um 10.890um 34.080um 11.060um
paint li
box values 28.180um 5.030um 28.350um 11.060um
paint li
box values 33.910um 5.030um 34.080um 11.060um
paint li
box values 28.120um 4.970um 28.410um 5.260um
paint li
box values 28.150um 4.970um 28.380um 5.260um
paint m1
box values 33.850um 4.970um 34.140um 5.260um
paint li
box values 33.880um 4.970um 34.110um 5.260um
paint m1
box values 36.140um 4.970um 42.160um 5.260um
paint mvpsd
box values 36.140um 10.830um 42.160um 11.120um
paint mvpsd
box values 36.140um 4.970um 36.430um 11.120um
paint mvpsd
box values 41.870um 4.970um 42.160um 11.120um
paint mvpsd
box values 36.200um 5.030um 42.100um 5.200um
paint li
box values 36.200um 10.890um 42.100um 11.060um
paint li
box values 36.200um 5.030um 36.370um 11.060um
paint li
box values 41.930um 5.030um 42.100um 11.060um
paint li
box values 36.140um 4.970um 36.430um 5.260um
paint li
box values 36.170um 4.970um 36.400um 5.260um
paint m1
box values 41.870um 4.970um 42.160um 5.260um
paint li
box values 41.900um 4.970um 42.130um 5.260um
paint m1
box values 44.490um 4.970um 52.380um 5.260um
paint mvnsd
box values 44.490um 11.070um 52.380um 11.360um
paint mvnsd
box values 44.490um 4.970um 44.780um 11.360um
paint mvnsd
box values 52.090um 4.970um 52.380um 11.360um
paint mvnsd
box values 44.550um 5.030um 52.320um 5.200um
paint li
box values 44.550um 11.130um 52.320um 11.300um
paint li
box values 44.550um 5.030um 44.720um 11.300um
paint li
box values 52.150um 5.030um 52.320um 11.300um
paint li
box values 44.490um 4.970um 44.780um 5.260um
paint li
box values 44.520um 4.970um 44.750um 5.260um
paint m1
box values 52.090um 4.970um 52.380um 5.260um
paint li
box values 52.120um 4.970um 52.350um 5.260um
paint m1
box values 12.380um 15.560um 24.390um 15.850um
paint mvnsd
box values 12.380um 22.990um 24.390um 23.280um
paint mvnsd
box values 12.380um 15.560um 12.670um 23.280um
paint mvnsd
box values 24.100um 15.560um 24.390um 23.280um
paint mvnsd
box values 12.440um 15.620um 24.330um 15.790um
paint li
box values 12.440um 23.050um 24.330um 23.220um
paint li
box values 12.440um 15.620um 12.610um 23.220um
paint li
box values 24.160um 15.620um 24.330um 23.220um
paint li
box values 12.380um 15.560um 12.670um 15.850um
paint li
box values 12.410um 15.560um 12.640um 15.850um
paint m1
box values 24.100um 15.560um 24.390um 15.850um
paint li
box values 24.130um 15.560um 24.360um 15.850um
paint m1
box values 26.720um 15.560um 34.140um 15.850um
paint mvpsd
box values 26.720um 22.750um 34.140um 23.040um
paint mvpsd
box values 26.720um 15.560um 27.010um 23.040um
paint mvpsd
box values 33.850um 15.560um 34.140um 23.040um
paint mvpsd
box values 26.780um 15.620um 34.080um 15.790um
paint li
box values 26.780um 22.810um 34.080um 22.980um
paint li
box values 26.780um 15.620um 26.950um 22.980um
paint li
box values 33.910um 15.620um 34.080um 22.980um
paint li
box values 26.720um 15.560um 27.010um 15.850um
paint li
box values 26.750um 15.560um 26.980um 15.850um
paint m1
box values 33.850um 15.560um 34.140um 15.850um
paint li
box values 33.880um 15.560um 34.110um 15.850um
paint m1
box values 36.140um 15.560um 43.560um 15.850um
paint mvpsd
box values 36.140um 22.750um 43.560um 23.040um
paint mvpsd
box values 36.140um 15.560um 36.430um 23.040um
paint mvpsd
box values 43.270um 15.560um 43.560um 23.040um
paint mvpsd
box values 36.200um 15.620um 43.500um 15.790um
paint li
box values 36.200um 22.810um 43.500um 22.980um
paint li
box values 36.200um 15.620um 36.370um 22.980um
paint li
box values 43.330um 15.620um 43.500um 22.980um
paint li
box values 36.140um 15.560um 36.430um 15.850um
paint li
box values 36.170um 15.560um 36.400um 15.850um
paint m1
box values 43.270um 15.560um 43.560um 15.850um
paint li
box values 43.300um 15.560um 43.530um 15.850um
paint m1
box values 45.890um 15.560um 57.900um 15.850um
paint mvnsd
box values 45.890um 22.990um 57.900um 23.280um
paint mvnsd
box values 45.890um 15.560um 46.180um 23.280um
paint mvnsd
box values 57.610um 15.560um 57.900um 23.280um
paint mvnsd
box values 45.950um 15.620um 57.840um 15.790um
paint li
box values 45.950um 23.050um 57.840um 23.220um
paint li
box values 45.950um 15.620um 46.120um 23.220um
paint li
box values 57.670um 15.620um 57.840um 23.220um
paint li
box values 45.890um 15.560um 46.180um 15.850um
paint li
box values 45.920um 15.560um 46.150um 15.850um
paint m1
box values 57.610um 15.560um 57.900um 15.850um
paint li
box values 57.640um 15.560um 57.870um 15.850um
paint m1
box values 17.900um 27.480um 25.790um 27.770um
paint mvnsd
box values 17.900um 33.580um 25.790um 33.870um
paint mvnsd
box values 17.900um 27.480um 18.190um 33.870um
paint mvnsd
box values 25.500um 27.480um 25.790um 33.870um
paint mvnsd
box values 17.960um 27.540um 25.730um 27.710um
paint li
box values 17.960um 33.640um 25.730um 33.810um
paint li
box values 17.960um 27.540um 18.130um 33.810um
paint li
box values 25.560um 27.540um 25.730um 33.810um
paint li
box values 17.900um 27.480um 18.190um 27.770um
paint li
box values 17.930um 27.480um 18.160um 27.770um
paint m1
box values 25.500um 27.480um 25.790um 27.770um
paint li
box values 25.530um 27.480um 25.760um 27.770um
paint m1
box values 28.120um 27.480um 34.140um 27.770um
paint mvpsd
box values 28.120um 33.340um 34.140um 33.630um
paint mvpsd
box values 28.120um 27.480um 28.410um 33.630um
paint mvpsd
box values 33.850um 27.480um 34.140um 33.630um
paint mvpsd
box values 28.180um 27.540um 34.080um 27.710um
paint li
box values 28.180um 33.400um 34.080um 33.570um
paint li
box values 28.180um 27.540um 28.350um 33.570um
paint li
box values 33.910um 27.540um 34.080um 33.570um
paint li
box values 28.120um 27.480um 28.410um 27.770um
paint li
box values 28.150um 27.480um 28.380um 27.770um
paint m1
box values 33.850um 27.480um 34.140um 27.770um
paint li
box values 33.880um 27.480um 34.110um 27.770um
paint m1
box values 36.140um 27.480um 42.160um 27.770um
paint mvpsd
box values 36.140um 33.340um 42.160um 33.630um
paint mvpsd
box values 36.140um 27.480um 36.430um 33.630um
paint mvpsd
box values 41.870um 27.480um 42.160um 33.630um
paint mvpsd
box values 36.200um 27.540um 42.100um 27.710um
paint li
box values 36.200um 33.400um 42.100um 33.570um
paint li
box values 36.200um 27.540um 36.370um 33.570um
paint li
box values 41.930um 27.540um 42.100um 33.570um
paint li
box values 36.140um 27.480um 36.430um 27.770um
paint li
box values 36.170um 27.480um 36.400um 27.770um
paint m1
box values 41.870um 27.480um 42.160um 27.770um
paint li
box values 41.900um 27.480um 42.130um 27.770um
paint m1
box values 44.490um 27.480um 52.380um 27.770um
paint mvnsd
box values 44.490um 33.580um 52.380um 33.870um
paint mvnsd
box values 44.490um 27.480um 44.780um 33.870um
paint mvnsd
box values 52.090um 27.480um 52.380um 33.870um
paint mvnsd
box values 44.550um 27.540um 52.320um 27.710um
paint li
box values 44.550um 33.640um 52.320um 33.810um
paint li
box values 44.550um 27.540um 44.720um 33.810um
paint li
box values 52.150um 27.540um 52.320um 33.810um
paint li
box values 44.490um 27.480um 44.780um 27.770um
paint li
box values 44.520um 27.480um 44.750um 27.770um
paint m1
box values 52.090um 27.480um 52.380um 27.770um
paint li
box values 52.120um 27.480um 52.350um 27.770um
paint m1
box values 24.450um 38.070um 27.610um 38.360um
paint mvpsd
box values 24.450um 40.350um 27.610um 40.640um
paint mvpsd
box values 24.450um 38.070um 24.740um 40.640um
paint mvpsd
box values 27.320um 38.070um 27.610um 40.640um
paint mvpsd
box values 24.510um 38.130um 27.550um 38.300um
paint li
box values 24.510um 40.410um 27.550um 40.580um
paint li
box values 24.510um 38.130um 24.680um 40.580um
paint li
box values 27.380um 38.130um 27.550um 40.580um
paint li
box values 24.450um 38.070um 24.740um 38.360um
paint li
box values 24.480um 38.070um 24.710um 38.360um
paint m1
box values 27.320um 38.070um 27.610um 38.360um
paint li
box values 27.350um 38.070um 27.580um 38.360um
paint m1
box values 29.610um 38.070um 40.670um 38.360um
paint mvpsd
box values 29.610um 40.560um 40.670um 40.850um
paint mvpsd
box values 29.610um 38.070um 29.900um 40.850um
paint mvpsd
box values 40.380um 38.070um 40.670um 40.850um
paint mvpsd
box values 29.670um 38.130um 40.610um 38.300um
paint li
box values 29.670um 40.620um 40.610um 40.790um
paint li
box values 29.670um 38.130um 29.840um 40.790um
paint li
box values 40.440um 38.130um 40.610um 40.790um
paint li
box values 29.610um 38.070um 29.900um 38.360um
paint li
box values 29.640um 38.070um 29.870um 38.360um
paint m1
box values 40.380um 38.070um 40.670um 38.360um
paint li
box values 40.410um 38.070um 40.640um 38.360um
paint m1
box values 42.670um 38.070um 45.830um 38.360um
paint mvpsd
box values 42.670um 40.350um 45.830um 40.640um
paint mvpsd
box values 42.670um 38.070um 42.960um 40.640um
paint mvpsd
box values 45.540um 38.070um 45.830um 40.640um
paint mvpsd
box values 42.730um 38.130um 45.770um 38.300um
paint li
box values 42.730um 40.410um 45.770um 40.580um
paint li
box values 42.730um 38.130um 42.900um 40.580um
paint li
box values 45.600um 38.130um 45.770um 40.580um
paint li
box values 42.670um 38.070um 42.960um 38.360um
paint li
box values 42.700um 38.070um 42.930um 38.360um
paint m1
box values 45.540um 38.070um 45.830um 38.360um
paint li
box values 45.570um 38.070um 45.800um 38.360um
paint m1
box values 22.350um 45.510um 25.870um 45.800um
paint mvnsd
box values 22.350um 48.030um 25.870um 48.320um
paint mvnsd
box values 22.350um 45.510um 22.640um 48.320um
paint mvnsd
box values 25.580um 45.510um 25.870um 48.320um
paint mvnsd
box values 22.410um 45.570um 25.810um 45.740um
paint li
box values 22.410um 48.090um 25.810um 48.260um
paint li
box values 22.410um 45.570um 22.580um 48.260um
paint li
box values 25.640um 45.570um 25.810um 48.260um
paint li
box values 22.350um 45.510um 22.640um 45.800um
paint li
box values 22.380um 45.510um 22.610um 45.800um
paint m1
box values 25.580um 45.510um 25.870um 45.800um
paint li
box values 25.610um 45.510um 25.840um 45.800um
paint m1
box values 28.530um 45.510um 41.750um 45.800um
paint mvnsd
box values 28.530um 49.410um 41.750um 49.700um
paint mvnsd
box values 28.530um 45.510um 28.820um 49.700um
paint mvnsd
box values 41.460um 45.510um 41.750um 49.700um
paint mvnsd
box values 28.590um 45.570um 41.690um 45.740um
paint li
box values 28.590um 49.470um 41.690um 49.640um
paint li
box values 28.590um 45.570um 28.760um 49.640um
paint li
box values 41.520um 45.570um 41.690um 49.640um
paint li
box values 28.530um 45.510um 28.820um 45.800um
paint li
box values 28.560um 45.510um 28.790um 45.800um
paint m1
box values 41.460um 45.510um 41.750um 45.800um
paint li
box values 41.490um 45.510um 41.720um 45.800um
paint m1
box values 44.410um 45.510um 47.930um 45.800um
paint mvnsd
box values 44.410um 48.030um 47.930um 48.320um
paint mvnsd
box values 44.410um 45.510um 44.700um 48.320um
paint mvnsd
box values 47.640um 45.510um 47.930um 48.320um
paint mvnsd
box values 44.470um 45.570um 47.870um 45.740um
paint li
box values 44.470um 48.090um 47.870um 48.260um
paint li
box values 44.470um 45.570um 44.640um 48.260um
paint li
box values 47.700um 45.570um 47.870um 48.260um
paint li
box values 44.410um 45.510um 44.700um 45.800um
paint li
box values 44.440um 45.510um 44.670um 45.800um
paint m1
box values 47.640um 45.510um 47.930um 45.800um
paint li
box values 47.670um 45.510um 47.900um 45.800um
paint m1
box values 9.270um 55.740um 17.610um 56.030um
paint mvpsd
box values 9.270um 62.600um 17.610um 62.890um
paint mvpsd
box values 9.270um 55.740um 9.560um 62.890um
paint mvpsd
box values 17.320um 55.740um 17.610um 62.890um
paint mvpsd
box values 9.330um 55.800um 17.550um 55.970um
paint li
box values 9.330um 62.660um 17.550um 62.830um
paint li
box values 9.330um 55.800um 9.500um 62.830um
paint li
box values 17.380um 55.800um 17.550um 62.830um
paint li
box values 9.270um 55.740um 9.560um 56.030um
paint li
box values 9.300um 55.740um 9.530um 56.030um
paint m1
box values 17.320um 55.740um 17.610um 56.030um
paint li
box values 17.350um 55.740um 17.580um 56.030um
paint m1
box values 19.610um 55.740um 51.670um 56.030um
paint mvpsd
box values 19.610um 62.600um 51.670um 62.890um
paint mvpsd
box values 19.610um 55.740um 19.900um 62.890um
paint mvpsd
box values 51.380um 55.740um 51.670um 62.890um
paint mvpsd
box values 19.670um 55.800um 51.610um 55.970um
paint li
box values 19.670um 62.660um 51.610um 62.830um
paint li
box values 19.670um 55.800um 19.840um 62.830um
paint li
box values 51.440um 55.800um 51.610um 62.830um
paint li
box values 19.610um 55.740um 19.900um 56.030um
paint li
box values 19.640um 55.740um 19.870um 56.030um
paint m1
box values 51.380um 55.740um 51.670um 56.030um
paint li
box values 51.410um 55.740um 51.640um 56.030um
paint m1
box values 53.670um 55.740um 61.010um 56.030um
paint mvpsd
box values 53.670um 61.600um 61.010um 61.890um
paint mvpsd
box values 53.670um 55.740um 53.960um 61.890um
paint mvpsd
box values 60.720um 55.740um 61.010um 61.890um
paint mvpsd
box values 53.730um 55.800um 60.950um 55.970um
paint li
box values 53.730um 61.660um 60.950um 61.830um
paint li
box values 53.730um 55.800um 53.900um 61.830um
paint li
box values 60.780um 55.800um 60.950um 61.830um
paint li
box values 53.670um 55.740um 53.960um 56.030um
paint li
box values 53.700um 55.740um 53.930um 56.030um
paint m1
box values 60.720um 55.740um 61.010um 56.030um
paint li
box values 60.750um 55.740um 60.980um 56.030um
paint m1
box values 21.490um 68.930um 48.790um 69.220um
paint mvnsd
box values 21.490um 75.030um 48.790um 75.320um
paint mvnsd
box values 21.490um 68.930um 21.780um 75.320um
paint mvnsd
box values 48.500um 68.930um 48.790um 75.320um
paint mvnsd
box values 21.550um 68.990um 48.730um 69.160um
paint li
box values 21.550um 75.090um 48.730um 75.260um
paint li
box values 21.550um 68.990um 21.720um 75.260um
paint li
box values 48.560um 68.990um 48.730um 75.260um
paint li
box values 21.490um 68.930um 21.780um 69.220um
paint li
box values 21.520um 68.930um 21.750um 69.220um
paint m1
box values 48.500um 68.930um 48.790um 69.220um
paint li
box values 48.530um 68.930um 48.760um 69.220um
paint m1
box values 22.850um 79.520um 25.870um 79.810um
paint mvnsd
box values 22.850um 83.620um 25.870um 83.910um
paint mvnsd
box values 22.850um 79.520um 23.140um 83.910um
paint mvnsd
box values 25.580um 79.520um 25.870um 83.910um
paint mvnsd
box values 22.910um 79.580um 25.810um 79.750um
paint li
box values 22.910um 83.680um 25.810um 83.850um
paint li
box values 22.910um 79.580um 23.080um 83.850um
paint li
box values 25.640um 79.580um 25.810um 83.850um
paint li
box values 22.850um 79.520um 23.140um 79.810um
paint li
box values 22.880um 79.520um 23.110um 79.810um
paint m1
box values 25.580um 79.520um 25.870um 79.810um
paint li
box values 25.610um 79.520um 25.840um 79.810um
paint m1
box values 28.530um 79.520um 41.750um 79.810um
paint mvnsd
box values 28.530um 87.620um 41.750um 87.910um
paint mvnsd
box values 28.530um 79.520um 28.820um 87.910um
paint mvnsd
box values 41.460um 79.520um 41.750um 87.910um
paint mvnsd
box values 28.590um 79.580um 41.690um 79.750um
paint li
box values 28.590um 87.680um 41.690um 87.850um
paint li
box values 28.590um 79.580um 28.760um 87.850um
paint li
box values 41.520um 79.580um 41.690um 87.850um
paint li
box values 28.530um 79.520um 28.820um 79.810um
paint li
box values 28.560um 79.520um 28.790um 79.810um
paint m1
box values 41.460um 79.520um 41.750um 79.810um
paint li
box values 41.490um 79.520um 41.720um 79.810um
paint m1
box values 44.410um 79.520um 47.430um 79.810um
paint mvnsd
box values 44.410um 83.620um 47.430um 83.910um
paint mvnsd
box values 44.410um 79.520um 44.700um 83.910um
paint mvnsd
box values 47.140um 79.520um 47.430um 83.910um
paint mvnsd
box values 44.470um 79.580um 47.370um 79.750um
paint li
box values 44.470um 83.680um 47.370um 83.850um
paint li
box values 44.470um 79.580um 44.640um 83.850um
paint li
box values 47.200um 79.580um 47.370um 83.850um
paint li
box values 44.410um 79.520um 44.700um 79.810um
paint li
box values 44.440um 79.520um 44.670um 79.810um
paint m1
box values 47.140um 79.520um 47.430um 79.810um
paint li
box values 47.170um 79.520um 47.400um 79.810um
paint m1
box values 7.790um 91.190um 62.490um 91.480um
paint mvnsd
box values 7.790um 98.290um 62.490um 98.580um
paint mvnsd
box values 7.790um 91.190um 8.080um 98.580um
paint mvnsd
box values 62.200um 91.190um 62.490um 98.580um
paint mvnsd
box values 7.850um 91.250um 62.430um 91.420um
paint li
box values 7.850um 98.350um 62.430um 98.520um
paint li
box values 7.850um 91.250um 8.020um 98.520um
paint li
box values 62.260um 91.250um 62.430um 98.520um
paint li
box values 7.790um 91.190um 8.080um 91.480um
paint li
box values 7.820um 91.190um 8.050um 91.480um
paint m1
box values 62.200um 91.190um 62.490um 91.480um
paint li
box values 62.230um 91.190um 62.460um 91.480um
paint m1
box values 8.750um 103.700um 61.530um 103.990um
paint mvpsd
box values 8.750um 121.250um 61.530um 121.540um
paint mvpsd
box values 8.750um 103.700um 9.040um 121.540um
paint mvpsd
box values 61.240um 103.700um 61.530um 121.540um
paint mvpsd
box values 8.810um 103.760um 61.470um 103.930um
paint li
box values 8.810um 121.310um 61.470um 121.480um
paint li
box values 8.810um 103.760um 8.980um 121.480um
paint li
box values 61.300um 103.760um 61.470um 121.480um
paint li
box values 8.750um 103.700um 9.040um 103.990um
paint li
box values 8.780um 103.700um 9.010um 103.990um
paint m1
box values 61.240um 103.700um 61.530um 103.990um
paint li
box values 61.270um 103.700um 61.500um 103.990um
paint m1
box values 2.490um 126.200um 67.790um 126.490um
paint psd
box values 2.490um 151.170um 67.790um 151.460um
paint psd
box values 2.490um 126.200um 2.780um 151.460um
paint psd
box values 67.500um 126.200um 67.790um 151.460um
paint psd
box values 2.550um 126.260um 67.730um 126.430um
paint li
box values 2.550um 151.230um 67.730um 151.400um
paint li
box values 2.550um 126.260um 2.720um 151.400um
paint li
box values 67.560um 126.260um 67.730um 151.400um
paint li
box values 2.490um 126.200um 2.780um 126.490um
paint li
box values 2.520um 126.200um 2.750um 126.490um
paint m1
box values 67.500um 126.200um 67.790um 126.490um
paint li
box values 67.530um 126.200um 67.760um 126.490um
paint m1
box values 8.750um 112.475um 61.530um 112.765um
paint mvpsd
box values 8.810um 112.535um 61.470um 112.705um
paint li
box values 10.890um 8.675um 11.390um 13.080um
paint m4
box values 10.890um 12.580um 11.390um 13.080um
paint m3
box values 11.740um 2.840um 12.140um 6.270um
paint m3
box values 19.280um 10.405um 19.540um 12.070um
paint m1
box values 19.280um 11.750um 19.540um 12.070um
paint m1
box values 20.070um 10.405um 20.330um 12.070um
paint m1
box values 20.070um 11.750um 20.330um 12.070um
paint m1
box values 18.900um 3.800um 19.130um 6.170um
paint m1
box values 18.885um 3.800um 19.145um 4.120um
paint m1
box values 19.690um 3.340um 19.920um 6.170um
paint m1
box values 19.675um 3.340um 19.935um 3.660um
paint m1
box values 20.480um 3.800um 20.710um 6.170um
paint m1
box values 20.465um 3.800um 20.725um 4.120um
paint m1
box values 22.110um 10.405um 22.370um 12.990um
paint m1
box values 22.110um 12.670um 22.370um 12.990um
paint m1
box values 21.730um 4.260um 21.960um 6.170um
paint m1
box values 21.715um 4.260um 21.975um 4.580um
paint m1
box values 22.520um 3.340um 22.750um 6.170um
paint m1
box values 22.505um 3.340um 22.765um 3.660um
paint m1
box values 24.150um 10.405um 24.410um 12.530um
paint m1
box values 24.150um 12.210um 24.410um 12.530um
paint m1
box values 23.770um 4.260um 24.000um 6.170um
paint m1
box values 23.755um 4.260um 24.015um 4.580um
paint m1
box values 24.560um 3.340um 24.790um 6.170um
paint m1
box values 24.545um 3.340um 24.805um 3.660um
paint m1
box values 29.320um 10.180um 29.580um 12.070um
paint m1
box values 29.320um 11.750um 29.580um 12.070um
paint m1
box values 28.940um 3.800um 29.170um 5.990um
paint m1
box values 28.925um 3.800um 29.185um 4.120um
paint m1
box values 29.730um 2.880um 29.960um 5.990um
paint m1
box values 29.715um 2.880um 29.975um 3.200um
paint m1
box values 31.000um 8.180um 31.260um 12.990um
paint m1
box values 31.000um 12.670um 31.260um 12.990um
paint m1
box values 30.620um 4.260um 30.850um 5.990um
paint m1
box values 30.605um 4.260um 30.865um 4.580um
paint m1
box values 31.410um 2.880um 31.640um 5.990um
paint m1
box values 31.395um 2.880um 31.655um 3.200um
paint m1
box values 32.680um 8.180um 32.940um 12.530um
paint m1
box values 32.680um 12.210um 32.940um 12.530um
paint m1
box values 32.300um 4.260um 32.530um 5.990um
paint m1
box values 32.285um 4.260um 32.545um 4.580um
paint m1
box values 33.090um 2.880um 33.320um 5.990um
paint m1
box values 33.075um 2.880um 33.335um 3.200um
paint m1
box values 37.340um 8.180um 37.600um 12.070um
paint m1
box values 37.340um 11.750um 37.600um 12.070um
paint m1
box values 37.750um 4.260um 37.980um 5.990um
paint m1
box values 37.735um 4.260um 37.995um 4.580um
paint m1
box values 36.960um 2.880um 37.190um 5.990um
paint m1
box values 36.945um 2.880um 37.205um 3.200um
paint m1
box values 39.020um 8.180um 39.280um 12.990um
paint m1
box values 39.020um 12.670um 39.280um 12.990um
paint m1
box values 39.430um 4.260um 39.660um 5.990um
paint m1
box values 39.415um 4.260um 39.675um 4.580um
paint m1
box values 38.640um 2.880um 38.870um 5.990um
paint m1
box values 38.625um 2.880um 38.885um 3.200um
paint m1
box values 40.700um 10.180um 40.960um 12.530um
paint m1
box values 40.700um 12.210um 40.960um 12.530um
paint m1
box values 41.110um 3.800um 41.340um 5.990um
paint m1
box values 41.095um 3.800um 41.355um 4.120um
paint m1
box values 40.320um 2.880um 40.550um 5.990um
paint m1
box values 40.305um 2.880um 40.565um 3.200um
paint m1
box values 45.870um 10.405um 46.130um 12.070um
paint m1
box values 45.870um 11.750um 46.130um 12.070um
paint m1
box values 46.280um 4.260um 46.510um 6.170um
paint m1
box values 46.265um 4.260um 46.525um 4.580um
paint m1
box values 45.490um 3.340um 45.720um 6.170um
paint m1
box values 45.475um 3.340um 45.735um 3.660um
paint m1
box values 47.910um 10.405um 48.170um 12.990um
paint m1
box values 47.910um 12.670um 48.170um 12.990um
paint m1
box values 48.320um 4.260um 48.550um 6.170um
paint m1
box values 48.305um 4.260um 48.565um 4.580um
paint m1
box values 47.530um 3.340um 47.760um 6.170um
paint m1
box values 47.515um 3.340um 47.775um 3.660um
paint m1
box values 50.740um 10.405um 51.000um 12.530um
paint m1
box values 50.740um 12.210um 51.000um 12.530um
paint m1
box values 49.950um 10.405um 50.210um 12.530um
paint m1
box values 49.950um 12.210um 50.210um 12.530um
paint m1
box values 51.150um 3.800um 51.380um 6.170um
paint m1
box values 51.135um 3.800um 51.395um 4.120um
paint m1
box values 50.360um 3.340um 50.590um 6.170um
paint m1
box values 50.345um 3.340um 50.605um 3.660um
paint m1
box values 49.570um 3.800um 49.800um 6.170um
paint m1
box values 49.555um 3.800um 49.815um 4.120um
paint m1
box values 58.890um 8.675um 59.390um 13.080um
paint m4
box values 58.890um 12.580um 59.390um 13.080um
paint m3
box values 58.140um 2.840um 58.540um 6.270um
paint m3
box values 14.010um 22.325um 14.270um 24.910um
paint m1
box values 14.010um 24.590um 14.270um 24.910um
paint m1
box values 15.300um 22.325um 15.560um 24.910um
paint m1
box values 15.300um 24.590um 15.560um 24.910um
paint m1
box values 16.590um 22.325um 16.850um 24.910um
paint m1
box values 16.590um 24.590um 16.850um 24.910um
paint m1
box values 17.880um 22.325um 18.140um 24.910um
paint m1
box values 17.880um 24.590um 18.140um 24.910um
paint m1
box values 19.170um 22.325um 19.430um 24.910um
paint m1
box values 19.170um 24.590um 19.430um 24.910um
paint m1
box values 20.460um 22.325um 20.720um 24.910um
paint m1
box values 20.460um 24.590um 20.720um 24.910um
paint m1
box values 13.380um 14.390um 13.610um 16.760um
paint m1
box values 13.365um 14.390um 13.625um 14.710um
paint m1
box values 14.670um 13.930um 14.900um 16.760um
paint m1
box values 14.655um 13.930um 14.915um 14.250um
paint m1
box values 15.960um 14.390um 16.190um 16.760um
paint m1
box values 15.945um 14.390um 16.205um 14.710um
paint m1
box values 17.250um 13.930um 17.480um 16.760um
paint m1
box values 17.235um 13.930um 17.495um 14.250um
paint m1
box values 18.540um 14.390um 18.770um 16.760um
paint m1
box values 18.525um 14.390um 18.785um 14.710um
paint m1
box values 19.830um 13.930um 20.060um 16.760um
paint m1
box values 19.815um 13.930um 20.075um 14.250um
paint m1
box values 21.120um 14.390um 21.350um 16.760um
paint m1
box values 21.105um 14.390um 21.365um 14.710um
paint m1
box values 22.750um 18.995um 23.010um 23.990um
paint m1
box values 22.750um 23.670um 23.010um 23.990um
paint m1
box values 22.370um 14.850um 22.600um 16.760um
paint m1
box values 22.355um 14.850um 22.615um 15.170um
paint m1
box values 23.160um 14.390um 23.390um 16.760um
paint m1
box values 23.145um 14.390um 23.405um 14.710um
paint m1
box values 27.920um 17.770um 28.180um 23.990um
paint m1
box values 27.920um 23.670um 28.180um 23.990um
paint m1
box values 27.540um 14.850um 27.770um 16.580um
paint m1
box values 27.525um 14.850um 27.785um 15.170um
paint m1
box values 28.330um 14.390um 28.560um 16.580um
paint m1
box values 28.315um 14.390um 28.575um 14.710um
paint m1
box values 29.850um 22.100um 30.110um 24.450um
paint m1
box values 29.850um 24.130um 30.110um 24.450um
paint m1
box values 31.140um 22.100um 31.400um 24.450um
paint m1
box values 31.140um 24.130um 31.400um 24.450um
paint m1
box values 32.430um 22.100um 32.690um 24.450um
paint m1
box values 32.430um 24.130um 32.690um 24.450um
paint m1
box values 29.220um 14.390um 29.450um 16.580um
paint m1
box values 29.205um 14.390um 29.465um 14.710um
paint m1
box values 30.510um 13.470um 30.740um 16.580um
paint m1
box values 30.495um 13.470um 30.755um 13.790um
paint m1
box values 31.800um 14.390um 32.030um 16.580um
paint m1
box values 31.785um 14.390um 32.045um 14.710um
paint m1
box values 33.090um 13.470um 33.320um 16.580um
paint m1
box values 33.075um 13.470um 33.335um 13.790um
paint m1
box values 40.170um 22.100um 40.430um 24.450um
paint m1
box values 40.170um 24.130um 40.430um 24.450um
paint m1
box values 38.880um 22.100um 39.140um 24.450um
paint m1
box values 38.880um 24.130um 39.140um 24.450um
paint m1
box values 37.590um 22.100um 37.850um 24.450um
paint m1
box values 37.590um 24.130um 37.850um 24.450um
paint m1
box values 40.830um 14.390um 41.060um 16.580um
paint m1
box values 40.815um 14.390um 41.075um 14.710um
paint m1
box values 39.540um 13.470um 39.770um 16.580um
paint m1
box values 39.525um 13.470um 39.785um 13.790um
paint m1
box values 38.250um 14.390um 38.480um 16.580um
paint m1
box values 38.235um 14.390um 38.495um 14.710um
paint m1
box values 36.960um 13.470um 37.190um 16.580um
paint m1
box values 36.945um 13.470um 37.205um 13.790um
paint m1
box values 42.100um 17.770um 42.360um 23.990um
paint m1
box values 42.100um 23.670um 42.360um 23.990um
paint m1
box values 42.510um 14.850um 42.740um 16.580um
paint m1
box values 42.495um 14.850um 42.755um 15.170um
paint m1
box values 41.720um 14.390um 41.950um 16.580um
paint m1
box values 41.705um 14.390um 41.965um 14.710um
paint m1
box values 47.270um 18.995um 47.530um 23.990um
paint m1
box values 47.270um 23.670um 47.530um 23.990um
paint m1
box values 47.680um 14.850um 47.910um 16.760um
paint m1
box values 47.665um 14.850um 47.925um 15.170um
paint m1
box values 46.890um 14.390um 47.120um 16.760um
paint m1
box values 46.875um 14.390um 47.135um 14.710um
paint m1
box values 56.010um 22.325um 56.270um 24.910um
paint m1
box values 56.010um 24.590um 56.270um 24.910um
paint m1
box values 54.720um 22.325um 54.980um 24.910um
paint m1
box values 54.720um 24.590um 54.980um 24.910um
paint m1
box values 53.430um 22.325um 53.690um 24.910um
paint m1
box values 53.430um 24.590um 53.690um 24.910um
paint m1
box values 52.140um 22.325um 52.400um 24.910um
paint m1
box values 52.140um 24.590um 52.400um 24.910um
paint m1
box values 50.850um 22.325um 51.110um 24.910um
paint m1
box values 50.850um 24.590um 51.110um 24.910um
paint m1
box values 49.560um 22.325um 49.820um 24.910um
paint m1
box values 49.560um 24.590um 49.820um 24.910um
paint m1
box values 56.670um 14.390um 56.900um 16.760um
paint m1
box values 56.655um 14.390um 56.915um 14.710um
paint m1
box values 55.380um 13.930um 55.610um 16.760um
paint m1
box values 55.365um 13.930um 55.625um 14.250um
paint m1
box values 54.090um 14.390um 54.320um 16.760um
paint m1
box values 54.075um 14.390um 54.335um 14.710um
paint m1
box values 52.800um 13.930um 53.030um 16.760um
paint m1
box values 52.785um 13.930um 53.045um 14.250um
paint m1
box values 51.510um 14.390um 51.740um 16.760um
paint m1
box values 51.495um 14.390um 51.755um 14.710um
paint m1
box values 50.220um 13.930um 50.450um 16.760um
paint m1
box values 50.205um 13.930um 50.465um 14.250um
paint m1
box values 48.930um 14.390um 49.160um 16.760um
paint m1
box values 48.915um 14.390um 49.175um 14.710um
paint m1
box values 19.280um 32.915um 19.540um 35.500um
paint m1
box values 19.280um 35.180um 19.540um 35.500um
paint m1
box values 20.070um 32.915um 20.330um 35.500um
paint m1
box values 20.070um 35.180um 20.330um 35.500um
paint m1
box values 18.900um 25.390um 19.130um 28.680um
paint m1
box values 18.885um 25.390um 19.145um 25.710um
paint m1
box values 19.690um 26.310um 19.920um 28.680um
paint m1
box values 19.675um 26.310um 19.935um 26.630um
paint m1
box values 20.480um 25.390um 20.710um 28.680um
paint m1
box values 20.465um 25.390um 20.725um 25.710um
paint m1
box values 22.110um 30.915um 22.370um 35.500um
paint m1
box values 22.110um 35.180um 22.370um 35.500um
paint m1
box values 21.730um 26.770um 21.960um 28.680um
paint m1
box values 21.715um 26.770um 21.975um 27.090um
paint m1
box values 22.520um 25.850um 22.750um 28.680um
paint m1
box values 22.505um 25.850um 22.765um 26.170um
paint m1
box values 24.150um 30.915um 24.410um 35.040um
paint m1
box values 24.150um 34.720um 24.410um 35.040um
paint m1
box values 23.770um 26.770um 24.000um 28.680um
paint m1
box values 23.755um 26.770um 24.015um 27.090um
paint m1
box values 24.560um 25.850um 24.790um 28.680um
paint m1
box values 24.545um 25.850um 24.805um 26.170um
paint m1
box values 29.320um 32.690um 29.580um 35.500um
paint m1
box values 29.320um 35.180um 29.580um 35.500um
paint m1
box values 28.940um 25.850um 29.170um 28.500um
paint m1
box values 28.925um 25.850um 29.185um 26.170um
paint m1
box values 29.730um 26.310um 29.960um 28.500um
paint m1
box values 29.715um 26.310um 29.975um 26.630um
paint m1
box values 31.000um 29.690um 31.260um 35.500um
paint m1
box values 31.000um 35.180um 31.260um 35.500um
paint m1
box values 30.620um 26.770um 30.850um 28.500um
paint m1
box values 30.605um 26.770um 30.865um 27.090um
paint m1
box values 31.410um 26.770um 31.640um 28.500um
paint m1
box values 31.395um 26.770um 31.655um 27.090um
paint m1
box values 32.680um 29.690um 32.940um 35.040um
paint m1
box values 32.680um 34.720um 32.940um 35.040um
paint m1
box values 32.300um 26.770um 32.530um 28.500um
paint m1
box values 32.285um 26.770um 32.545um 27.090um
paint m1
box values 33.090um 25.390um 33.320um 28.500um
paint m1
box values 33.075um 25.390um 33.335um 25.710um
paint m1
box values 37.340um 29.690um 37.600um 34.580um
paint m1
box values 37.340um 34.260um 37.600um 34.580um
paint m1
box values 37.750um 26.770um 37.980um 28.500um
paint m1
box values 37.735um 26.770um 37.995um 27.090um
paint m1
box values 36.960um 25.390um 37.190um 28.500um
paint m1
box values 36.945um 25.390um 37.205um 25.710um
paint m1
box values 39.020um 29.690um 39.280um 35.500um
paint m1
box values 39.020um 35.180um 39.280um 35.500um
paint m1
box values 39.430um 26.770um 39.660um 28.500um
paint m1
box values 39.415um 26.770um 39.675um 27.090um
paint m1
box values 38.640um 26.770um 38.870um 28.500um
paint m1
box values 38.625um 26.770um 38.885um 27.090um
paint m1
box values 40.700um 32.690um 40.960um 35.500um
paint m1
box values 40.700um 35.180um 40.960um 35.500um
paint m1
box values 41.110um 25.850um 41.340um 28.500um
paint m1
box values 41.095um 25.850um 41.355um 26.170um
paint m1
box values 40.320um 26.310um 40.550um 28.500um
paint m1
box values 40.305um 26.310um 40.565um 26.630um
paint m1
box values 45.870um 30.915um 46.130um 34.580um
paint m1
box values 45.870um 34.260um 46.130um 34.580um
paint m1
box values 46.280um 26.770um 46.510um 28.680um
paint m1
box values 46.265um 26.770um 46.525um 27.090um
paint m1
box values 45.490um 25.850um 45.720um 28.680um
paint m1
box values 45.475um 25.850um 45.735um 26.170um
paint m1
box values 47.910um 30.915um 48.170um 35.500um
paint m1
box values 47.910um 35.180um 48.170um 35.500um
paint m1
box values 48.320um 26.770um 48.550um 28.680um
paint m1
box values 48.305um 26.770um 48.565um 27.090um
paint m1
box values 47.530um 25.850um 47.760um 28.680um
paint m1
box values 47.515um 25.850um 47.775um 26.170um
paint m1
box values 50.740um 32.915um 51.000um 35.500um
paint m1
box values 50.740um 35.180um 51.000um 35.500um
paint m1
box values 49.950um 32.915um 50.210um 35.500um
paint m1
box values 49.950um 35.180um 50.210um 35.500um
paint m1
box values 51.150um 25.390um 51.380um 28.680um
paint m1
box values 51.135um 25.390um 51.395um 25.710um
paint m1
box values 50.360um 26.310um 50.590um 28.680um
paint m1
box values 50.345um 26.310um 50.605um 26.630um
paint m1
box values 49.570um 25.390um 49.800um 28.680um
paint m1
box values 49.555um 25.390um 49.815um 25.710um
paint m1
box values 25.900um 39.700um 26.160um 42.480um
paint m1
box values 25.900um 42.160um 26.160um 42.480um
paint m1
box values 25.270um 36.900um 25.500um 39.090um
paint m1
box values 25.255um 36.900um 25.515um 37.220um
paint m1
box values 26.560um 37.360um 26.790um 39.090um
paint m1
box values 26.545um 37.360um 26.805um 37.680um
paint m1
box values 30.810um 39.910um 31.070um 42.940um
paint m1
box values 30.810um 42.620um 31.070um 42.940um
paint m1
box values 30.430um 35.980um 30.660um 39.090um
paint m1
box values 30.415um 35.980um 30.675um 36.300um
paint m1
box values 31.220um 35.980um 31.450um 39.090um
paint m1
box values 31.205um 35.980um 31.465um 36.300um
paint m1
box values 32.490um 39.910um 32.750um 41.560um
paint m1
box values 32.490um 41.240um 32.750um 41.560um
paint m1
box values 32.110um 36.900um 32.340um 39.090um
paint m1
box values 32.095um 36.900um 32.355um 37.220um
paint m1
box values 32.900um 35.980um 33.130um 39.090um
paint m1
box values 32.885um 35.980um 33.145um 36.300um
paint m1
box values 34.170um 39.910um 34.430um 42.020um
paint m1
box values 34.170um 41.700um 34.430um 42.020um
paint m1
box values 33.790um 36.440um 34.020um 39.090um
paint m1
box values 33.775um 36.440um 34.035um 36.760um
paint m1
box values 34.580um 35.980um 34.810um 39.090um
paint m1
box values 34.565um 35.980um 34.825um 36.300um
paint m1
box values 35.850um 39.910um 36.110um 42.020um
paint m1
box values 35.850um 41.700um 36.110um 42.020um
paint m1
box values 36.260um 36.440um 36.490um 39.090um
paint m1
box values 36.245um 36.440um 36.505um 36.760um
paint m1
box values 35.470um 35.980um 35.700um 39.090um
paint m1
box values 35.455um 35.980um 35.715um 36.300um
paint m1
box values 37.530um 39.910um 37.790um 41.560um
paint m1
box values 37.530um 41.240um 37.790um 41.560um
paint m1
box values 37.940um 36.900um 38.170um 39.090um
paint m1
box values 37.925um 36.900um 38.185um 37.220um
paint m1
box values 37.150um 35.980um 37.380um 39.090um
paint m1
box values 37.135um 35.980um 37.395um 36.300um
paint m1
box values 39.210um 39.910um 39.470um 42.940um
paint m1
box values 39.210um 42.620um 39.470um 42.940um
paint m1
box values 39.620um 35.980um 39.850um 39.090um
paint m1
box values 39.605um 35.980um 39.865um 36.300um
paint m1
box values 38.830um 35.980um 39.060um 39.090um
paint m1
box values 38.815um 35.980um 39.075um 36.300um
paint m1
box values 44.120um 39.700um 44.380um 42.480um
paint m1
box values 44.120um 42.160um 44.380um 42.480um
paint m1
box values 44.780um 36.440um 45.010um 39.090um
paint m1
box values 44.765um 36.440um 45.025um 36.760um
paint m1
box values 43.490um 37.360um 43.720um 39.090um
paint m1
box values 43.475um 37.360um 43.735um 37.680um
paint m1
box values 23.980um 47.365um 24.240um 51.790um
paint m1
box values 23.980um 51.470um 24.240um 51.790um
paint m1
box values 23.350um 44.340um 23.580um 46.710um
paint m1
box values 23.335um 44.340um 23.595um 44.660um
paint m1
box values 24.640um 44.800um 24.870um 46.710um
paint m1
box values 24.625um 44.800um 24.885um 45.120um
paint m1
box values 29.910um 48.745um 30.170um 51.330um
paint m1
box values 29.910um 51.010um 30.170um 51.330um
paint m1
box values 29.530um 43.420um 29.760um 46.710um
paint m1
box values 29.515um 43.420um 29.775um 43.740um
paint m1
box values 30.320um 43.420um 30.550um 46.710um
paint m1
box values 30.305um 43.420um 30.565um 43.740um
paint m1
box values 31.950um 48.745um 32.210um 50.410um
paint m1
box values 31.950um 50.090um 32.210um 50.410um
paint m1
box values 31.570um 44.340um 31.800um 46.710um
paint m1
box values 31.555um 44.340um 31.815um 44.660um
paint m1
box values 32.360um 43.420um 32.590um 46.710um
paint m1
box values 32.345um 43.420um 32.605um 43.740um
paint m1
box values 33.990um 48.745um 34.250um 50.870um
paint m1
box values 33.990um 50.550um 34.250um 50.870um
paint m1
box values 33.610um 43.880um 33.840um 46.710um
paint m1
box values 33.595um 43.880um 33.855um 44.200um
paint m1
box values 34.400um 43.420um 34.630um 46.710um
paint m1
box values 34.385um 43.420um 34.645um 43.740um
paint m1
box values 36.030um 48.745um 36.290um 50.870um
paint m1
box values 36.030um 50.550um 36.290um 50.870um
paint m1
box values 36.440um 43.880um 36.670um 46.710um
paint m1
box values 36.425um 43.880um 36.685um 44.200um
paint m1
box values 35.650um 43.420um 35.880um 46.710um
paint m1
box values 35.635um 43.420um 35.895um 43.740um
paint m1
box values 38.070um 48.745um 38.330um 50.410um
paint m1
box values 38.070um 50.090um 38.330um 50.410um
paint m1
box values 38.480um 44.340um 38.710um 46.710um
paint m1
box values 38.465um 44.340um 38.725um 44.660um
paint m1
box values 37.690um 43.420um 37.920um 46.710um
paint m1
box values 37.675um 43.420um 37.935um 43.740um
paint m1
box values 40.110um 48.745um 40.370um 51.330um
paint m1
box values 40.110um 51.010um 40.370um 51.330um
paint m1
box values 40.520um 43.420um 40.750um 46.710um
paint m1
box values 40.505um 43.420um 40.765um 43.740um
paint m1
box values 39.730um 43.420um 39.960um 46.710um
paint m1
box values 39.715um 43.420um 39.975um 43.740um
paint m1
box values 46.040um 47.365um 46.300um 51.790um
paint m1
box values 46.040um 51.470um 46.300um 51.790um
paint m1
box values 46.700um 43.880um 46.930um 46.710um
paint m1
box values 46.685um 43.880um 46.945um 44.200um
paint m1
box values 45.410um 44.800um 45.640um 46.710um
paint m1
box values 45.395um 44.800um 45.655um 45.120um
paint m1
box values 12.220um 61.950um 12.480um 64.980um
paint m1
box values 12.220um 64.660um 12.480um 64.980um
paint m1
box values 10.090um 54.110um 10.320um 56.760um
paint m1
box values 10.075um 54.110um 10.335um 54.430um
paint m1
box values 14.380um 52.270um 14.610um 56.760um
paint m1
box values 14.365um 52.270um 14.625um 52.590um
paint m1
box values 15.900um 58.950um 16.160um 64.520um
paint m1
box values 15.900um 64.200um 16.160um 64.520um
paint m1
box values 15.270um 53.650um 15.500um 56.760um
paint m1
box values 15.255um 53.650um 15.515um 53.970um
paint m1
box values 16.560um 52.270um 16.790um 56.760um
paint m1
box values 16.545um 52.270um 16.805um 52.590um
paint m1
box values 22.560um 61.950um 22.820um 65.440um
paint m1
box values 22.560um 65.120um 22.820um 65.440um
paint m1
box values 20.430um 52.270um 20.660um 56.760um
paint m1
box values 20.415um 52.270um 20.675um 52.590um
paint m1
box values 24.720um 52.270um 24.950um 56.760um
paint m1
box values 24.705um 52.270um 24.965um 52.590um
paint m1
box values 27.740um 61.950um 28.000um 64.980um
paint m1
box values 27.740um 64.660um 28.000um 64.980um
paint m1
box values 25.610um 52.730um 25.840um 56.760um
paint m1
box values 25.595um 52.730um 25.855um 53.050um
paint m1
box values 29.900um 52.270um 30.130um 56.760um
paint m1
box values 29.885um 52.270um 30.145um 52.590um
paint m1
box values 32.920um 60.700um 33.180um 64.980um
paint m1
box values 32.920um 64.660um 33.180um 64.980um
paint m1
box values 30.790um 55.030um 31.020um 56.760um
paint m1
box values 30.775um 55.030um 31.035um 55.350um
paint m1
box values 35.080um 52.270um 35.310um 56.760um
paint m1
box values 35.065um 52.270um 35.325um 52.590um
paint m1
box values 38.100um 60.700um 38.360um 64.980um
paint m1
box values 38.100um 64.660um 38.360um 64.980um
paint m1
box values 40.260um 55.030um 40.490um 56.760um
paint m1
box values 40.245um 55.030um 40.505um 55.350um
paint m1
box values 35.970um 52.270um 36.200um 56.760um
paint m1
box values 35.955um 52.270um 36.215um 52.590um
paint m1
box values 43.280um 61.950um 43.540um 64.980um
paint m1
box values 43.280um 64.660um 43.540um 64.980um
paint m1
box values 45.440um 53.190um 45.670um 56.760um
paint m1
box values 45.425um 53.190um 45.685um 53.510um
paint m1
box values 41.150um 52.270um 41.380um 56.760um
paint m1
box values 41.135um 52.270um 41.395um 52.590um
paint m1
box values 48.460um 61.950um 48.720um 65.440um
paint m1
box values 48.460um 65.120um 48.720um 65.440um
paint m1
box values 50.620um 52.270um 50.850um 56.760um
paint m1
box values 50.605um 52.270um 50.865um 52.590um
paint m1
box values 46.330um 52.270um 46.560um 56.760um
paint m1
box values 46.315um 52.270um 46.575um 52.590um
paint m1
box values 55.620um 60.950um 55.880um 63.600um
paint m1
box values 55.620um 63.280um 55.880um 63.600um
paint m1
box values 54.490um 55.030um 54.720um 56.760um
paint m1
box values 54.475um 55.030um 54.735um 55.350um
paint m1
box values 56.780um 54.110um 57.010um 56.760um
paint m1
box values 56.765um 54.110um 57.025um 54.430um
paint m1
box values 58.800um 60.950um 59.060um 64.060um
paint m1
box values 58.800um 63.740um 59.060um 64.060um
paint m1
box values 57.670um 54.570um 57.900um 56.760um
paint m1
box values 57.655um 54.570um 57.915um 54.890um
paint m1
box values 59.960um 54.110um 60.190um 56.760um
paint m1
box values 59.945um 54.110um 60.205um 54.430um
paint m1
box values 23.120um 74.365um 23.380um 76.490um
paint m1
box values 23.120um 76.170um 23.380um 76.490um
paint m1
box values 22.490um 66.840um 22.720um 70.130um
paint m1
box values 22.475um 66.840um 22.735um 67.160um
paint m1
box values 23.780um 66.380um 24.010um 70.130um
paint m1
box values 23.765um 66.380um 24.025um 66.700um
paint m1
box values 25.660um 74.365um 25.920um 76.490um
paint m1
box values 25.660um 76.170um 25.920um 76.490um
paint m1
box values 25.030um 67.300um 25.260um 70.130um
paint m1
box values 25.015um 67.300um 25.275um 67.620um
paint m1
box values 26.320um 66.380um 26.550um 70.130um
paint m1
box values 26.305um 66.380um 26.565um 66.700um
paint m1
box values 28.200um 72.365um 28.460um 76.490um
paint m1
box values 28.200um 76.170um 28.460um 76.490um
paint m1
box values 27.570um 67.760um 27.800um 70.130um
paint m1
box values 27.555um 67.760um 27.815um 68.080um
paint m1
box values 28.860um 66.380um 29.090um 70.130um
paint m1
box values 28.845um 66.380um 29.105um 66.700um
paint m1
box values 30.740um 72.365um 31.000um 76.490um
paint m1
box values 30.740um 76.170um 31.000um 76.490um
paint m1
box values 30.110um 68.220um 30.340um 70.130um
paint m1
box values 30.095um 68.220um 30.355um 68.540um
paint m1
box values 31.400um 66.380um 31.630um 70.130um
paint m1
box values 31.385um 66.380um 31.645um 66.700um
paint m1
box values 33.280um 74.365um 33.540um 76.030um
paint m1
box values 33.280um 75.710um 33.540um 76.030um
paint m1
box values 32.650um 65.920um 32.880um 70.130um
paint m1
box values 32.635um 65.920um 32.895um 66.240um
paint m1
box values 33.940um 67.760um 34.170um 70.130um
paint m1
box values 33.925um 67.760um 34.185um 68.080um
paint m1
box values 35.820um 74.365um 36.080um 76.030um
paint m1
box values 35.820um 75.710um 36.080um 76.030um
paint m1
box values 35.190um 65.920um 35.420um 70.130um
paint m1
box values 35.175um 65.920um 35.435um 66.240um
paint m1
box values 36.480um 68.220um 36.710um 70.130um
paint m1
box values 36.465um 68.220um 36.725um 68.540um
paint m1
box values 39.860um 74.365um 40.120um 76.030um
paint m1
box values 39.860um 75.710um 40.120um 76.030um
paint m1
box values 37.730um 68.220um 37.960um 70.130um
paint m1
box values 37.715um 68.220um 37.975um 68.540um
paint m1
box values 42.020um 66.380um 42.250um 70.130um
paint m1
box values 42.005um 66.380um 42.265um 66.700um
paint m1
box values 45.400um 74.365um 45.660um 76.030um
paint m1
box values 45.400um 75.710um 45.660um 76.030um
paint m1
box values 43.270um 67.760um 43.500um 70.130um
paint m1
box values 43.255um 67.760um 43.515um 68.080um
paint m1
box values 47.560um 66.380um 47.790um 70.130um
paint m1
box values 47.545um 66.380um 47.805um 66.700um
paint m1
box values 24.230um 82.955um 24.490um 88.620um
paint m1
box values 24.230um 88.300um 24.490um 88.620um
paint m1
box values 23.850um 77.430um 24.080um 80.720um
paint m1
box values 23.835um 77.430um 24.095um 77.750um
paint m1
box values 24.640um 77.890um 24.870um 80.720um
paint m1
box values 24.625um 77.890um 24.885um 78.210um
paint m1
box values 29.910um 86.955um 30.170um 89.080um
paint m1
box values 29.910um 88.760um 30.170um 89.080um
paint m1
box values 29.530um 76.970um 29.760um 80.720um
paint m1
box values 29.515um 76.970um 29.775um 77.290um
paint m1
box values 30.320um 76.970um 30.550um 80.720um
paint m1
box values 30.305um 76.970um 30.565um 77.290um
paint m1
box values 31.950um 86.955um 32.210um 88.620um
paint m1
box values 31.950um 88.300um 32.210um 88.620um
paint m1
box values 31.570um 77.890um 31.800um 80.720um
paint m1
box values 31.555um 77.890um 31.815um 78.210um
paint m1
box values 32.360um 78.350um 32.590um 80.720um
paint m1
box values 32.345um 78.350um 32.605um 78.670um
paint m1
box values 33.990um 86.955um 34.250um 88.620um
paint m1
box values 33.990um 88.300um 34.250um 88.620um
paint m1
box values 33.610um 77.430um 33.840um 80.720um
paint m1
box values 33.595um 77.430um 33.855um 77.750um
paint m1
box values 34.400um 78.810um 34.630um 80.720um
paint m1
box values 34.385um 78.810um 34.645um 79.130um
paint m1
box values 36.030um 86.955um 36.290um 88.620um
paint m1
box values 36.030um 88.300um 36.290um 88.620um
paint m1
box values 36.440um 77.430um 36.670um 80.720um
paint m1
box values 36.425um 77.430um 36.685um 77.750um
paint m1
box values 35.650um 78.810um 35.880um 80.720um
paint m1
box values 35.635um 78.810um 35.895um 79.130um
paint m1
box values 38.070um 86.955um 38.330um 88.620um
paint m1
box values 38.070um 88.300um 38.330um 88.620um
paint m1
box values 38.480um 77.890um 38.710um 80.720um
paint m1
box values 38.465um 77.890um 38.725um 78.210um
paint m1
box values 37.690um 78.350um 37.920um 80.720um
paint m1
box values 37.675um 78.350um 37.935um 78.670um
paint m1
box values 40.110um 86.955um 40.370um 89.080um
paint m1
box values 40.110um 88.760um 40.370um 89.080um
paint m1
box values 40.520um 76.970um 40.750um 80.720um
paint m1
box values 40.505um 76.970um 40.765um 77.290um
paint m1
box values 39.730um 76.970um 39.960um 80.720um
paint m1
box values 39.715um 76.970um 39.975um 77.290um
paint m1
box values 45.790um 82.955um 46.050um 88.620um
paint m1
box values 45.790um 88.300um 46.050um 88.620um
paint m1
box values 46.200um 77.430um 46.430um 80.720um
paint m1
box values 46.185um 77.430um 46.445um 77.750um
paint m1
box values 45.410um 77.890um 45.640um 80.720um
paint m1
box values 45.395um 77.890um 45.655um 78.210um
paint m1
box values 9.920um 97.625um 10.180um 99.750um
paint m1
box values 9.920um 99.430um 10.180um 99.750um
paint m1
box values 8.790um 89.560um 9.020um 92.390um
paint m1
box values 8.775um 89.560um 9.035um 89.880um
paint m1
box values 11.080um 89.560um 11.310um 92.390um
paint m1
box values 11.065um 89.560um 11.325um 89.880um
paint m1
box values 13.460um 97.625um 13.720um 99.290um
paint m1
box values 13.460um 98.970um 13.720um 99.290um
paint m1
box values 15.750um 97.625um 16.010um 99.290um
paint m1
box values 15.750um 98.970um 16.010um 99.290um
paint m1
box values 12.330um 90.020um 12.560um 92.390um
paint m1
box values 12.315um 90.020um 12.575um 90.340um
paint m1
box values 14.620um 89.560um 14.850um 92.390um
paint m1
box values 14.605um 89.560um 14.865um 89.880um
paint m1
box values 16.910um 90.020um 17.140um 92.390um
paint m1
box values 16.895um 90.020um 17.155um 90.340um
paint m1
box values 19.290um 97.625um 19.550um 99.290um
paint m1
box values 19.290um 98.970um 19.550um 99.290um
paint m1
box values 21.580um 97.625um 21.840um 99.290um
paint m1
box values 21.580um 98.970um 21.840um 99.290um
paint m1
box values 18.160um 90.480um 18.390um 92.390um
paint m1
box values 18.145um 90.480um 18.405um 90.800um
paint m1
box values 20.450um 89.560um 20.680um 92.390um
paint m1
box values 20.435um 89.560um 20.695um 89.880um
paint m1
box values 22.740um 90.480um 22.970um 92.390um
paint m1
box values 22.725um 90.480um 22.985um 90.800um
paint m1
box values 25.120um 97.625um 25.380um 99.290um
paint m1
box values 25.120um 98.970um 25.380um 99.290um
paint m1
box values 27.410um 97.625um 27.670um 99.290um
paint m1
box values 27.410um 98.970um 27.670um 99.290um
paint m1
box values 23.990um 90.020um 24.220um 92.390um
paint m1
box values 23.975um 90.020um 24.235um 90.340um
paint m1
box values 26.280um 89.560um 26.510um 92.390um
paint m1
box values 26.265um 89.560um 26.525um 89.880um
paint m1
box values 28.570um 90.020um 28.800um 92.390um
paint m1
box values 28.555um 90.020um 28.815um 90.340um
paint m1
box values 30.950um 97.625um 31.210um 99.290um
paint m1
box values 30.950um 98.970um 31.210um 99.290um
paint m1
box values 33.240um 97.625um 33.500um 99.290um
paint m1
box values 33.240um 98.970um 33.500um 99.290um
paint m1
box values 29.820um 90.480um 30.050um 92.390um
paint m1
box values 29.805um 90.480um 30.065um 90.800um
paint m1
box values 32.110um 89.560um 32.340um 92.390um
paint m1
box values 32.095um 89.560um 32.355um 89.880um
paint m1
box values 34.400um 90.480um 34.630um 92.390um
paint m1
box values 34.385um 90.480um 34.645um 90.800um
paint m1
box values 36.780um 97.625um 37.040um 99.290um
paint m1
box values 36.780um 98.970um 37.040um 99.290um
paint m1
box values 39.070um 97.625um 39.330um 99.290um
paint m1
box values 39.070um 98.970um 39.330um 99.290um
paint m1
box values 35.650um 90.480um 35.880um 92.390um
paint m1
box values 35.635um 90.480um 35.895um 90.800um
paint m1
box values 37.940um 89.560um 38.170um 92.390um
paint m1
box values 37.925um 89.560um 38.185um 89.880um
paint m1
box values 40.230um 90.480um 40.460um 92.390um
paint m1
box values 40.215um 90.480um 40.475um 90.800um
paint m1
box values 42.610um 97.625um 42.870um 99.290um
paint m1
box values 42.610um 98.970um 42.870um 99.290um
paint m1
box values 44.900um 97.625um 45.160um 99.290um
paint m1
box values 44.900um 98.970um 45.160um 99.290um
paint m1
box values 41.480um 90.020um 41.710um 92.390um
paint m1
box values 41.465um 90.020um 41.725um 90.340um
paint m1
box values 43.770um 89.560um 44.000um 92.390um
paint m1
box values 43.755um 89.560um 44.015um 89.880um
paint m1
box values 46.060um 90.020um 46.290um 92.390um
paint m1
box values 46.045um 90.020um 46.305um 90.340um
paint m1
box values 48.440um 97.625um 48.700um 99.290um
paint m1
box values 48.440um 98.970um 48.700um 99.290um
paint m1
box values 50.730um 97.625um 50.990um 99.290um
paint m1
box values 50.730um 98.970um 50.990um 99.290um
paint m1
box values 47.310um 90.480um 47.540um 92.390um
paint m1
box values 47.295um 90.480um 47.555um 90.800um
paint m1
box values 49.600um 89.560um 49.830um 92.390um
paint m1
box values 49.585um 89.560um 49.845um 89.880um
paint m1
box values 51.890um 90.480um 52.120um 92.390um
paint m1
box values 51.875um 90.480um 52.135um 90.800um
paint m1
box values 54.270um 97.625um 54.530um 99.290um
paint m1
box values 54.270um 98.970um 54.530um 99.290um
paint m1
box values 56.560um 97.625um 56.820um 99.290um
paint m1
box values 56.560um 98.970um 56.820um 99.290um
paint m1
box values 53.140um 90.020um 53.370um 92.390um
paint m1
box values 53.125um 90.020um 53.385um 90.340um
paint m1
box values 55.430um 89.560um 55.660um 92.390um
paint m1
box values 55.415um 89.560um 55.675um 89.880um
paint m1
box values 57.720um 90.020um 57.950um 92.390um
paint m1
box values 57.705um 90.020um 57.965um 90.340um
paint m1
box values 60.100um 97.625um 60.360um 99.750um
paint m1
box values 60.100um 99.430um 60.360um 99.750um
paint m1
box values 58.970um 89.560um 59.200um 92.390um
paint m1
box values 58.955um 89.560um 59.215um 89.880um
paint m1
box values 61.260um 89.560um 61.490um 92.390um
paint m1
box values 61.245um 89.560um 61.505um 89.880um
paint m1
box values 11.700um 109.910um 11.960um 111.230um
paint m1
box values 11.700um 110.910um 11.960um 111.230um
paint m1
box values 9.570um 100.230um 9.800um 104.720um
paint m1
box values 9.555um 100.230um 9.815um 100.550um
paint m1
box values 13.860um 100.230um 14.090um 104.720um
paint m1
box values 13.845um 100.230um 14.105um 100.550um
paint m1
box values 16.880um 109.910um 17.140um 110.770um
paint m1
box values 16.880um 110.450um 17.140um 110.770um
paint m1
box values 14.750um 101.150um 14.980um 104.720um
paint m1
box values 14.735um 101.150um 14.995um 101.470um
paint m1
box values 19.040um 100.690um 19.270um 104.720um
paint m1
box values 19.025um 100.690um 19.285um 101.010um
paint m1
box values 22.060um 109.910um 22.320um 110.770um
paint m1
box values 22.060um 110.450um 22.320um 110.770um
paint m1
box values 19.930um 102.070um 20.160um 104.720um
paint m1
box values 19.915um 102.070um 20.175um 102.390um
paint m1
box values 24.220um 102.530um 24.450um 104.720um
paint m1
box values 24.205um 102.530um 24.465um 102.850um
paint m1
box values 27.240um 109.910um 27.500um 110.770um
paint m1
box values 27.240um 110.450um 27.500um 110.770um
paint m1
box values 25.110um 102.990um 25.340um 104.720um
paint m1
box values 25.095um 102.990um 25.355um 103.310um
paint m1
box values 29.400um 101.610um 29.630um 104.720um
paint m1
box values 29.385um 101.610um 29.645um 101.930um
paint m1
box values 32.420um 109.910um 32.680um 110.770um
paint m1
box values 32.420um 110.450um 32.680um 110.770um
paint m1
box values 30.290um 101.150um 30.520um 104.720um
paint m1
box values 30.275um 101.150um 30.535um 101.470um
paint m1
box values 34.580um 100.690um 34.810um 104.720um
paint m1
box values 34.565um 100.690um 34.825um 101.010um
paint m1
box values 37.600um 109.910um 37.860um 110.770um
paint m1
box values 37.600um 110.450um 37.860um 110.770um
paint m1
box values 35.470um 101.150um 35.700um 104.720um
paint m1
box values 35.455um 101.150um 35.715um 101.470um
paint m1
box values 39.760um 100.690um 39.990um 104.720um
paint m1
box values 39.745um 100.690um 40.005um 101.010um
paint m1
box values 42.780um 109.910um 43.040um 110.770um
paint m1
box values 42.780um 110.450um 43.040um 110.770um
paint m1
box values 40.650um 102.070um 40.880um 104.720um
paint m1
box values 40.635um 102.070um 40.895um 102.390um
paint m1
box values 44.940um 102.530um 45.170um 104.720um
paint m1
box values 44.925um 102.530um 45.185um 102.850um
paint m1
box values 47.960um 109.910um 48.220um 110.770um
paint m1
box values 47.960um 110.450um 48.220um 110.770um
paint m1
box values 45.830um 102.990um 46.060um 104.720um
paint m1
box values 45.815um 102.990um 46.075um 103.310um
paint m1
box values 50.120um 101.610um 50.350um 104.720um
paint m1
box values 50.105um 101.610um 50.365um 101.930um
paint m1
box values 53.140um 109.910um 53.400um 110.770um
paint m1
box values 53.140um 110.450um 53.400um 110.770um
paint m1
box values 51.010um 101.150um 51.240um 104.720um
paint m1
box values 50.995um 101.150um 51.255um 101.470um
paint m1
box values 55.300um 100.690um 55.530um 104.720um
paint m1
box values 55.285um 100.690um 55.545um 101.010um
paint m1
box values 58.320um 109.910um 58.580um 111.230um
paint m1
box values 58.320um 110.910um 58.580um 111.230um
paint m1
box values 56.190um 100.230um 56.420um 104.720um
paint m1
box values 56.175um 100.230um 56.435um 100.550um
paint m1
box values 60.480um 100.230um 60.710um 104.720um
paint m1
box values 60.465um 100.230um 60.725um 100.550um
paint m1
box values 11.700um 120.600um 11.960um 122.710um
paint m1
box values 11.700um 122.390um 11.960um 122.710um
paint m1
box values 9.570um 111.710um 9.800um 115.410um
paint m1
box values 9.555um 111.710um 9.815um 112.030um
paint m1
box values 13.860um 111.710um 14.090um 115.410um
paint m1
box values 13.845um 111.710um 14.105um 112.030um
paint m1
box values 16.880um 120.600um 17.140um 122.250um
paint m1
box values 16.880um 121.930um 17.140um 122.250um
paint m1
box values 14.750um 112.630um 14.980um 115.410um
paint m1
box values 14.735um 112.630um 14.995um 112.950um
paint m1
box values 19.040um 112.170um 19.270um 115.410um
paint m1
box values 19.025um 112.170um 19.285um 112.490um
paint m1
box values 22.060um 120.600um 22.320um 122.250um
paint m1
box values 22.060um 121.930um 22.320um 122.250um
paint m1
box values 19.930um 113.550um 20.160um 115.410um
paint m1
box values 19.915um 113.550um 20.175um 113.870um
paint m1
box values 24.220um 114.010um 24.450um 115.410um
paint m1
box values 24.205um 114.010um 24.465um 114.330um
paint m1
box values 27.240um 120.600um 27.500um 122.250um
paint m1
box values 27.240um 121.930um 27.500um 122.250um
paint m1
box values 25.110um 114.470um 25.340um 115.410um
paint m1
box values 25.095um 114.470um 25.355um 114.790um
paint m1
box values 29.400um 113.090um 29.630um 115.410um
paint m1
box values 29.385um 113.090um 29.645um 113.410um
paint m1
box values 32.420um 120.600um 32.680um 122.250um
paint m1
box values 32.420um 121.930um 32.680um 122.250um
paint m1
box values 30.290um 112.630um 30.520um 115.410um
paint m1
box values 30.275um 112.630um 30.535um 112.950um
paint m1
box values 34.580um 112.170um 34.810um 115.410um
paint m1
box values 34.565um 112.170um 34.825um 112.490um
paint m1
box values 37.600um 120.600um 37.860um 122.250um
paint m1
box values 37.600um 121.930um 37.860um 122.250um
paint m1
box values 35.470um 112.630um 35.700um 115.410um
paint m1
box values 35.455um 112.630um 35.715um 112.950um
paint m1
box values 39.760um 112.170um 39.990um 115.410um
paint m1
box values 39.745um 112.170um 40.005um 112.490um
paint m1
box values 42.780um 120.600um 43.040um 122.250um
paint m1
box values 42.780um 121.930um 43.040um 122.250um
paint m1
box values 40.650um 113.550um 40.880um 115.410um
paint m1
box values 40.635um 113.550um 40.895um 113.870um
paint m1
box values 44.940um 114.010um 45.170um 115.410um
paint m1
box values 44.925um 114.010um 45.185um 114.330um
paint m1
box values 47.960um 120.600um 48.220um 122.250um
paint m1
box values 47.960um 121.930um 48.220um 122.250um
paint m1
box values 45.830um 114.470um 46.060um 115.410um
paint m1
box values 45.815um 114.470um 46.075um 114.790um
paint m1
box values 50.120um 113.090um 50.350um 115.410um
paint m1
box values 50.105um 113.090um 50.365um 113.410um
paint m1
box values 53.140um 120.600um 53.400um 122.250um
paint m1
box values 53.140um 121.930um 53.400um 122.250um
paint m1
box values 51.010um 112.630um 51.240um 115.410um
paint m1
box values 50.995um 112.630um 51.255um 112.950um
paint m1
box values 55.300um 112.170um 55.530um 115.410um
paint m1
box values 55.285um 112.170um 55.545um 112.490um
paint m1
box values 58.320um 120.600um 58.580um 122.710um
paint m1
box values 58.320um 122.390um 58.580um 122.710um
paint m1
box values 56.190um 111.710um 56.420um 115.410um
paint m1
box values 56.175um 111.710um 56.435um 112.030um
paint m1
box values 60.480um 111.710um 60.710um 115.410um
paint m1
box values 60.465um 111.710um 60.725um 112.030um
paint m1
box values 3.855um 123.190um 4.115um 127.120um
paint m1
box values 3.855um 123.190um 4.115um 123.510um
paint m1
box values 3.855um 150.540um 4.115um 155.850um
paint m1
box values 3.855um 155.530um 4.115um 155.850um
paint m1
box values 5.865um 123.650um 6.125um 127.120um
paint m1
box values 5.865um 123.650um 6.125um 123.970um
paint m1
box values 5.865um 150.540um 6.125um 155.390um
paint m1
box values 5.865um 155.070um 6.125um 155.390um
paint m1
box values 7.875um 124.110um 8.135um 127.120um
paint m1
box values 7.875um 124.110um 8.135um 124.430um
paint m1
box values 7.875um 150.540um 8.135um 154.930um
paint m1
box values 7.875um 154.610um 8.135um 154.930um
paint m1
box values 9.885um 124.570um 10.145um 127.120um
paint m1
box values 9.885um 124.570um 10.145um 124.890um
paint m1
box values 9.885um 150.540um 10.145um 154.470um
paint m1
box values 9.885um 154.150um 10.145um 154.470um
paint m1
box values 11.895um 125.030um 12.155um 127.120um
paint m1
box values 11.895um 125.030um 12.155um 125.350um
paint m1
box values 11.895um 140.780um 12.155um 154.010um
paint m1
box values 11.895um 153.690um 12.155um 154.010um
paint m1
box values 13.905um 123.650um 14.165um 127.120um
paint m1
box values 13.905um 123.650um 14.165um 123.970um
paint m1
box values 13.905um 150.540um 14.165um 153.550um
paint m1
box values 13.905um 153.230um 14.165um 153.550um
paint m1
box values 15.915um 124.110um 16.175um 127.120um
paint m1
box values 15.915um 124.110um 16.175um 124.430um
paint m1
box values 15.915um 150.540um 16.175um 153.090um
paint m1
box values 15.915um 152.770um 16.175um 153.090um
paint m1
box values 17.925um 123.650um 18.185um 127.120um
paint m1
box values 17.925um 123.650um 18.185um 123.970um
paint m1
box values 17.925um 150.540um 18.185um 153.550um
paint m1
box values 17.925um 153.230um 18.185um 153.550um
paint m1
box values 19.935um 124.110um 20.195um 127.120um
paint m1
box values 19.935um 124.110um 20.195um 124.430um
paint m1
box values 19.935um 150.540um 20.195um 153.090um
paint m1
box values 19.935um 152.770um 20.195um 153.090um
paint m1
box values 21.945um 124.570um 22.205um 127.120um
paint m1
box values 21.945um 124.570um 22.205um 124.890um
paint m1
box values 21.945um 150.540um 22.205um 153.550um
paint m1
box values 21.945um 153.230um 22.205um 153.550um
paint m1
box values 23.955um 123.650um 24.215um 127.120um
paint m1
box values 23.955um 123.650um 24.215um 123.970um
paint m1
box values 23.955um 150.540um 24.215um 153.090um
paint m1
box values 23.955um 152.770um 24.215um 153.090um
paint m1
box values 25.965um 124.110um 26.225um 127.120um
paint m1
box values 25.965um 124.110um 26.225um 124.430um
paint m1
box values 25.965um 150.540um 26.225um 152.630um
paint m1
box values 25.965um 152.310um 26.225um 152.630um
paint m1
box values 27.975um 125.030um 28.235um 127.120um
paint m1
box values 27.975um 125.030um 28.235um 125.350um
paint m1
box values 27.975um 140.780um 28.235um 152.170um
paint m1
box values 27.975um 151.850um 28.235um 152.170um
paint m1
box values 29.985um 124.110um 30.245um 127.120um
paint m1
box values 29.985um 124.110um 30.245um 124.430um
paint m1
box values 29.985um 150.540um 30.245um 153.090um
paint m1
box values 29.985um 152.770um 30.245um 153.090um
paint m1
box values 31.995um 125.490um 32.255um 127.120um
paint m1
box values 31.995um 125.490um 32.255um 125.810um
paint m1
box values 31.995um 150.540um 32.255um 152.630um
paint m1
box values 31.995um 152.310um 32.255um 152.630um
paint m1
box values 34.005um 125.030um 34.265um 127.120um
paint m1
box values 34.005um 125.030um 34.265um 125.350um
paint m1
box values 34.005um 150.540um 34.265um 153.550um
paint m1
box values 34.005um 153.230um 34.265um 153.550um
paint m1
box values 36.015um 123.650um 36.275um 127.120um
paint m1
box values 36.015um 123.650um 36.275um 123.970um
paint m1
box values 36.015um 140.780um 36.275um 152.170um
paint m1
box values 36.015um 151.850um 36.275um 152.170um
paint m1
box values 38.025um 125.490um 38.285um 127.120um
paint m1
box values 38.025um 125.490um 38.285um 125.810um
paint m1
box values 38.025um 150.540um 38.285um 154.470um
paint m1
box values 38.025um 154.150um 38.285um 154.470um
paint m1
box values 40.035um 124.110um 40.295um 127.120um
paint m1
box values 40.035um 124.110um 40.295um 124.430um
paint m1
box values 40.035um 150.540um 40.295um 154.930um
paint m1
box values 40.035um 154.610um 40.295um 154.930um
paint m1
box values 42.045um 123.650um 42.305um 127.120um
paint m1
box values 42.045um 123.650um 42.305um 123.970um
paint m1
box values 42.045um 140.780um 42.305um 155.390um
paint m1
box values 42.045um 155.070um 42.305um 155.390um
paint m1
box values 44.055um 124.110um 44.315um 127.120um
paint m1
box values 44.055um 124.110um 44.315um 124.430um
paint m1
box values 44.055um 150.540um 44.315um 154.470um
paint m1
box values 44.055um 154.150um 44.315um 154.470um
paint m1
box values 46.065um 123.650um 46.325um 127.120um
paint m1
box values 46.065um 123.650um 46.325um 123.970um
paint m1
box values 46.065um 150.540um 46.325um 154.930um
paint m1
box values 46.065um 154.610um 46.325um 154.930um
paint m1
box values 48.075um 125.030um 48.335um 127.120um
paint m1
box values 48.075um 125.030um 48.335um 125.350um
paint m1
box values 48.075um 150.540um 48.335um 154.470um
paint m1
box values 48.075um 154.150um 48.335um 154.470um
paint m1
box values 50.085um 124.110um 50.345um 127.120um
paint m1
box values 50.085um 124.110um 50.345um 124.430um
paint m1
box values 50.085um 150.540um 50.345um 154.010um
paint m1
box values 50.085um 153.690um 50.345um 154.010um
paint m1
box values 52.095um 123.650um 52.355um 127.120um
paint m1
box values 52.095um 123.650um 52.355um 123.970um
paint m1
box values 52.095um 150.540um 52.355um 154.930um
paint m1
box values 52.095um 154.610um 52.355um 154.930um
paint m1
box values 54.105um 124.110um 54.365um 127.120um
paint m1
box values 54.105um 124.110um 54.365um 124.430um
paint m1
box values 54.105um 150.540um 54.365um 154.010um
paint m1
box values 54.105um 153.690um 54.365um 154.010um
paint m1
box values 56.115um 123.650um 56.375um 127.120um
paint m1
box values 56.115um 123.650um 56.375um 123.970um
paint m1
box values 56.115um 150.540um 56.375um 154.930um
paint m1
box values 56.115um 154.610um 56.375um 154.930um
paint m1
box values 58.125um 124.570um 58.385um 127.120um
paint m1
box values 58.125um 124.570um 58.385um 124.890um
paint m1
box values 58.125um 140.780um 58.385um 155.390um
paint m1
box values 58.125um 155.070um 58.385um 155.390um
paint m1
box values 60.135um 123.190um 60.395um 127.120um
paint m1
box values 60.135um 123.190um 60.395um 123.510um
paint m1
box values 60.135um 150.540um 60.395um 154.470um
paint m1
box values 60.135um 154.150um 60.395um 154.470um
paint m1
box values 62.145um 123.190um 62.405um 127.120um
paint m1
box values 62.145um 123.190um 62.405um 123.510um
paint m1
box values 62.145um 150.540um 62.405um 154.930um
paint m1
box values 62.145um 154.610um 62.405um 154.930um
paint m1
box values 64.155um 123.190um 64.415um 127.120um
paint m1
box values 64.155um 123.190um 64.415um 123.510um
paint m1
box values 64.155um 150.540um 64.415um 155.390um
paint m1
box values 64.155um 155.070um 64.415um 155.390um
paint m1
box values 66.165um 123.190um 66.425um 127.120um
paint m1
box values 66.165um 123.190um 66.425um 123.510um
paint m1
box values 66.165um 150.540um 66.425um 155.850um
paint m1
box values 66.165um 155.530um 66.425um 155.850um
paint m1
box values 17.930um 3.340um 18.160um 5.070um
paint m1
box values 17.915um 3.340um 18.175um 3.660um
paint m1
box values 25.530um 3.340um 25.760um 5.070um
paint m1
box values 25.515um 3.340um 25.775um 3.660um
paint m1
box values 28.150um 2.880um 28.380um 5.070um
paint m1
box values 28.135um 2.880um 28.395um 3.200um
paint m1
box values 33.880um 2.880um 34.110um 5.070um
paint m1
box values 33.865um 2.880um 34.125um 3.200um
paint m1
box values 36.170um 2.880um 36.400um 5.070um
paint m1
box values 36.155um 2.880um 36.415um 3.200um
paint m1
box values 41.900um 2.880um 42.130um 5.070um
paint m1
box values 41.885um 2.880um 42.145um 3.200um
paint m1
box values 44.520um 3.340um 44.750um 5.070um
paint m1
box values 44.505um 3.340um 44.765um 3.660um
paint m1
box values 52.120um 3.340um 52.350um 5.070um
paint m1
box values 52.105um 3.340um 52.365um 3.660um
paint m1
box values 12.410um 13.930um 12.640um 15.660um
paint m1
box values 12.395um 13.930um 12.655um 14.250um
paint m1
box values 24.130um 13.930um 24.360um 15.660um
paint m1
box values 24.115um 13.930um 24.375um 14.250um
paint m1
box values 26.750um 13.470um 26.980um 15.660um
paint m1
box values 26.735um 13.470um 26.995um 13.790um
paint m1
box values 33.880um 13.470um 34.110um 15.660um
paint m1
box values 33.865um 13.470um 34.125um 13.790um
paint m1
box values 36.170um 13.470um 36.400um 15.660um
paint m1
box values 36.155um 13.470um 36.415um 13.790um
paint m1
box values 43.300um 13.470um 43.530um 15.660um
paint m1
box values 43.285um 13.470um 43.545um 13.790um
paint m1
box values 45.920um 13.930um 46.150um 15.660um
paint m1
box values 45.905um 13.930um 46.165um 14.250um
paint m1
box values 57.640um 13.930um 57.870um 15.660um
paint m1
box values 57.625um 13.930um 57.885um 14.250um
paint m1
box values 17.930um 25.850um 18.160um 27.580um
paint m1
box values 17.915um 25.850um 18.175um 26.170um
paint m1
box values 25.530um 25.850um 25.760um 27.580um
paint m1
box values 25.515um 25.850um 25.775um 26.170um
paint m1
box values 28.150um 25.390um 28.380um 27.580um
paint m1
box values 28.135um 25.390um 28.395um 25.710um
paint m1
box values 33.880um 25.390um 34.110um 27.580um
paint m1
box values 33.865um 25.390um 34.125um 25.710um
paint m1
box values 36.170um 25.390um 36.400um 27.580um
paint m1
box values 36.155um 25.390um 36.415um 25.710um
paint m1
box values 41.900um 25.390um 42.130um 27.580um
paint m1
box values 41.885um 25.390um 42.145um 25.710um
paint m1
box values 44.520um 25.850um 44.750um 27.580um
paint m1
box values 44.505um 25.850um 44.765um 26.170um
paint m1
box values 52.120um 25.850um 52.350um 27.580um
paint m1
box values 52.105um 25.850um 52.365um 26.170um
paint m1
box values 24.480um 35.980um 24.710um 38.170um
paint m1
box values 24.465um 35.980um 24.725um 36.300um
paint m1
box values 27.350um 35.980um 27.580um 38.170um
paint m1
box values 27.335um 35.980um 27.595um 36.300um
paint m1
box values 29.640um 35.980um 29.870um 38.170um
paint m1
box values 29.625um 35.980um 29.885um 36.300um
paint m1
box values 40.410um 35.980um 40.640um 38.170um
paint m1
box values 40.395um 35.980um 40.655um 36.300um
paint m1
box values 42.700um 35.980um 42.930um 38.170um
paint m1
box values 42.685um 35.980um 42.945um 36.300um
paint m1
box values 45.570um 35.980um 45.800um 38.170um
paint m1
box values 45.555um 35.980um 45.815um 36.300um
paint m1
box values 22.380um 43.420um 22.610um 45.610um
paint m1
box values 22.365um 43.420um 22.625um 43.740um
paint m1
box values 25.610um 43.420um 25.840um 45.610um
paint m1
box values 25.595um 43.420um 25.855um 43.740um
paint m1
box values 28.560um 43.420um 28.790um 45.610um
paint m1
box values 28.545um 43.420um 28.805um 43.740um
paint m1
box values 41.490um 43.420um 41.720um 45.610um
paint m1
box values 41.475um 43.420um 41.735um 43.740um
paint m1
box values 44.440um 43.420um 44.670um 45.610um
paint m1
box values 44.425um 43.420um 44.685um 43.740um
paint m1
box values 47.670um 43.420um 47.900um 45.610um
paint m1
box values 47.655um 43.420um 47.915um 43.740um
paint m1
box values 9.300um 52.270um 9.530um 55.840um
paint m1
box values 9.285um 52.270um 9.545um 52.590um
paint m1
box values 17.350um 52.270um 17.580um 55.840um
paint m1
box values 17.335um 52.270um 17.595um 52.590um
paint m1
box values 19.640um 52.270um 19.870um 55.840um
paint m1
box values 19.625um 52.270um 19.885um 52.590um
paint m1
box values 51.410um 52.270um 51.640um 55.840um
paint m1
box values 51.395um 52.270um 51.655um 52.590um
paint m1
box values 53.700um 52.270um 53.930um 55.840um
paint m1
box values 53.685um 52.270um 53.945um 52.590um
paint m1
box values 60.750um 52.270um 60.980um 55.840um
paint m1
box values 60.735um 52.270um 60.995um 52.590um
paint m1
box values 21.520um 66.380um 21.750um 69.030um
paint m1
box values 21.505um 66.380um 21.765um 66.700um
paint m1
box values 48.530um 66.380um 48.760um 69.030um
paint m1
box values 48.515um 66.380um 48.775um 66.700um
paint m1
box values 22.880um 76.970um 23.110um 79.620um
paint m1
box values 22.865um 76.970um 23.125um 77.290um
paint m1
box values 25.610um 76.970um 25.840um 79.620um
paint m1
box values 25.595um 76.970um 25.855um 77.290um
paint m1
box values 28.560um 76.970um 28.790um 79.620um
paint m1
box values 28.545um 76.970um 28.805um 77.290um
paint m1
box values 41.490um 76.970um 41.720um 79.620um
paint m1
box values 41.475um 76.970um 41.735um 77.290um
paint m1
box values 44.440um 76.970um 44.670um 79.620um
paint m1
box values 44.425um 76.970um 44.685um 77.290um
paint m1
box values 47.170um 76.970um 47.400um 79.620um
paint m1
box values 47.155um 76.970um 47.415um 77.290um
paint m1
box values 7.820um 89.560um 8.050um 91.290um
paint m1
box values 7.805um 89.560um 8.065um 89.880um
paint m1
box values 62.230um 89.560um 62.460um 91.290um
paint m1
box values 62.215um 89.560um 62.475um 89.880um
paint m1
box values 8.780um 100.230um 9.010um 103.800um
paint m1
box values 8.765um 100.230um 9.025um 100.550um
paint m1
box values 61.270um 100.230um 61.500um 103.800um
paint m1
box values 61.255um 100.230um 61.515um 100.550um
paint m1
box values 2.520um 123.190um 2.750um 126.300um
paint m1
box values 2.505um 123.190um 2.765um 123.510um
paint m1
box values 67.530um 123.190um 67.760um 126.300um
paint m1
box values 67.515um 123.190um 67.775um 123.510um
paint m1
box values 41.065um 3.810um 51.425um 4.110um
paint m2
box values 18.855um 3.810um 29.215um 4.110um
paint m2
box values 37.705um 4.270um 48.595um 4.570um
paint m2
box values 21.685um 4.270um 32.575um 4.570um
paint m2
box values 4.555um 3.350um 65.725um 3.650um
paint m2
box values 3.755um 2.890um 66.525um 3.190um
paint m2
box values 38.990um 12.680um 59.325um 12.980um
paint m2
box values 10.955um 12.680um 31.290um 12.980um
paint m2
box values 24.120um 12.220um 51.030um 12.520um
paint m2
box values 19.250um 11.760um 46.160um 12.060um
paint m2
box values 42.465um 14.860um 48.125um 15.160um
paint m2
box values 22.155um 14.860um 27.815um 15.160um
paint m2
box values 38.205um 14.400um 41.995um 14.700um
paint m2
box values 28.285um 14.400um 32.075um 14.700um
paint m2
box values 46.845um 14.400um 56.945um 14.700um
paint m2
box values 13.335um 14.400um 23.435um 14.700um
paint m2
box values 4.555um 13.940um 65.725um 14.240um
paint m2
box values 3.755um 13.480um 66.525um 13.780um
paint m2
box values 6.955um 24.140um 63.325um 24.440um
paint m2
box values 6.155um 24.600um 64.125um 24.900um
paint m2
box values 42.070um 23.680um 47.560um 23.980um
paint m2
box values 22.720um 23.680um 28.210um 23.980um
paint m2
box values 38.955um 26.320um 50.635um 26.620um
paint m2
box values 19.645um 26.320um 31.325um 26.620um
paint m2
box values 37.705um 26.780um 38.915um 27.080um
paint m2
box values 31.365um 26.780um 32.575um 27.080um
paint m2
box values 4.555um 25.860um 65.725um 26.160um
paint m2
box values 3.755um 25.400um 66.525um 25.700um
paint m2
box values 39.385um 26.780um 48.595um 27.080um
paint m2
box values 21.685um 26.780um 30.895um 27.080um
paint m2
box values 38.990um 35.190um 51.030um 35.490um
paint m2
box values 19.250um 35.190um 31.290um 35.490um
paint m2
box values 24.120um 34.730um 44.125um 35.030um
paint m2
box values 26.155um 34.270um 46.160um 34.570um
paint m2
box values 38.955um 37.370um 43.765um 37.670um
paint m2
box values 26.515um 37.370um 31.325um 37.670um
paint m2
box values 3.755um 35.990um 66.525um 36.290um
paint m2
box values 33.745um 36.450um 45.055um 36.750um
paint m2
box values 25.225um 36.910um 38.215um 37.210um
paint m2
box values 34.140um 41.710um 39.325um 42.010um
paint m2
box values 30.955um 41.250um 37.820um 41.550um
paint m2
box values 4.555um 42.170um 65.725um 42.470um
paint m2
box values 3.755um 42.630um 66.525um 42.930um
paint m2
box values 38.955um 44.810um 45.685um 45.110um
paint m2
box values 24.595um 44.810um 31.325um 45.110um
paint m2
box values 4.555um 43.430um 65.725um 43.730um
paint m2
box values 33.565um 43.890um 46.975um 44.190um
paint m2
box values 23.305um 44.350um 38.755um 44.650um
paint m2
box values 33.960um 50.560um 39.325um 50.860um
paint m2
box values 30.955um 50.100um 38.360um 50.400um
paint m2
box values 4.555um 51.020um 65.725um 51.320um
paint m2
box values 3.755um 51.480um 66.525um 51.780um
paint m2
box values 5.355um 52.740um 64.925um 53.040um
paint m2
box values 38.955um 55.040um 40.535um 55.340um
paint m2
box values 30.745um 55.040um 31.325um 55.340um
paint m2
box values 42.955um 55.040um 54.765um 55.340um
paint m2
box values 10.045um 54.120um 60.235um 54.420um
paint m2
box values 6.955um 53.660um 63.325um 53.960um
paint m2
box values 6.155um 53.200um 64.125um 53.500um
paint m2
box values 40.555um 54.580um 57.945um 54.880um
paint m2
box values 3.755um 52.280um 66.525um 52.580um
paint m2
box values 5.355um 64.670um 64.925um 64.970um
paint m2
box values 34.155um 63.290um 55.910um 63.590um
paint m2
box values 36.555um 63.750um 59.090um 64.050um
paint m2
box values 6.955um 64.210um 63.325um 64.510um
paint m2
box values 3.755um 65.130um 66.525um 65.430um
paint m2
box values 37.685um 68.230um 43.325um 68.530um
paint m2
box values 27.525um 67.770um 34.525um 68.070um
paint m2
box values 30.065um 68.230um 36.925um 68.530um
paint m2
box values 6.955um 67.310um 63.325um 67.610um
paint m2
box values 6.155um 66.850um 64.125um 67.150um
paint m2
box values 4.555um 66.390um 65.725um 66.690um
paint m2
box values 40.555um 67.770um 43.545um 68.070um
paint m2
box values 3.755um 65.930um 66.525um 66.230um
paint m2
box values 39.830um 75.720um 45.690um 76.020um
paint m2
box values 35.755um 75.720um 36.125um 76.020um
paint m2
box values 6.155um 76.180um 64.125um 76.480um
paint m2
box values 30.955um 75.720um 33.570um 76.020um
paint m2
box values 24.595um 77.900um 45.685um 78.200um
paint m2
box values 34.355um 78.820um 35.925um 79.120um
paint m2
box values 32.315um 78.360um 37.965um 78.660um
paint m2
box values 23.805um 77.440um 28.125um 77.740um
paint m2
box values 38.955um 77.440um 46.475um 77.740um
paint m2
box values 4.555um 76.980um 65.725um 77.280um
paint m2
box values 31.755um 77.440um 36.715um 77.740um
paint m2
box values 45.760um 88.310um 50.525um 88.610um
paint m2
box values 19.755um 88.310um 24.520um 88.610um
paint m2
box values 31.920um 88.310um 38.360um 88.610um
paint m2
box values 4.555um 88.770um 65.725um 89.070um
paint m2
box values 18.115um 90.490um 52.165um 90.790um
paint m2
box values 12.285um 90.030um 57.995um 90.330um
paint m2
box values 4.555um 89.570um 65.725um 89.870um
paint m2
box values 4.555um 99.440um 65.725um 99.740um
paint m2
box values 13.430um 98.980um 56.850um 99.280um
paint m2
box values 29.355um 101.620um 50.395um 101.920um
paint m2
box values 24.175um 102.540um 45.215um 102.840um
paint m2
box values 18.995um 100.700um 55.575um 101.000um
paint m2
box values 25.065um 103.000um 46.105um 103.300um
paint m2
box values 19.885um 102.080um 40.925um 102.380um
paint m2
box values 14.705um 101.160um 51.285um 101.460um
paint m2
box values 3.755um 100.240um 66.525um 100.540um
paint m2
box values 16.850um 110.460um 53.430um 110.760um
paint m2
box values 11.670um 110.920um 58.610um 111.220um
paint m2
box values 24.175um 114.020um 45.215um 114.320um
paint m2
box values 29.355um 113.100um 50.395um 113.400um
paint m2
box values 18.995um 112.180um 55.575um 112.480um
paint m2
box values 19.885um 113.560um 40.925um 113.860um
paint m2
box values 25.065um 114.480um 46.105um 114.780um
paint m2
box values 14.705um 112.640um 51.285um 112.940um
paint m2
box values 9.525um 111.720um 60.755um 112.020um
paint m2
box values 16.850um 121.940um 53.430um 122.240um
paint m2
box values 3.755um 122.400um 66.525um 122.700um
paint m2
box values 11.865um 125.040um 28.265um 125.340um
paint m2
box values 35.985um 123.660um 42.335um 123.960um
paint m2
box values 7.845um 124.120um 16.205um 124.420um
paint m2
box values 19.905um 124.120um 26.255um 124.420um
paint m2
box values 31.965um 125.500um 38.315um 125.800um
paint m2
box values 44.025um 124.120um 50.375um 124.420um
paint m2
box values 54.075um 124.120um 58.525um 124.420um
paint m2
box values 5.835um 123.660um 14.195um 123.960um
paint m2
box values 17.895um 123.660um 24.245um 123.960um
paint m2
box values 29.955um 124.120um 40.325um 124.420um
paint m2
box values 46.035um 123.660um 52.385um 123.960um
paint m2
box values 56.085um 123.660um 60.125um 123.960um
paint m2
box values 9.855um 124.580um 22.235um 124.880um
paint m2
box values 33.975um 125.040um 48.365um 125.340um
paint m2
box values 33.355um 124.580um 58.415um 124.880um
paint m2
box values 2.475um 123.200um 67.805um 123.500um
paint m2
box values 27.945um 151.860um 36.305um 152.160um
paint m2
box values 42.015um 155.080um 58.415um 155.380um
paint m2
box values 7.845um 154.620um 30.525um 154.920um
paint m2
box values 15.885um 152.780um 20.225um 153.080um
paint m2
box values 25.935um 152.320um 32.285um 152.620um
paint m2
box values 37.995um 154.160um 44.345um 154.460um
paint m2
box values 50.055um 153.700um 54.395um 154.000um
paint m2
box values 58.155um 154.620um 62.435um 154.920um
paint m2
box values 5.835um 155.080um 29.725um 155.380um
paint m2
box values 13.875um 153.240um 18.215um 153.540um
paint m2
box values 23.925um 152.780um 30.275um 153.080um
paint m2
box values 40.005um 154.620um 46.355um 154.920um
paint m2
box values 52.065um 154.620um 56.405um 154.920um
paint m2
box values 59.755um 155.080um 64.445um 155.380um
paint m2
box values 9.855um 154.160um 36.125um 154.460um
paint m2
box values 21.915um 153.240um 34.295um 153.540um
paint m2
box values 48.045um 154.160um 60.425um 154.460um
paint m2
box values 11.865um 153.700um 32.125um 154.000um
paint m2
box values 3.755um 155.540um 66.525um 155.840um
paint m2
box values 34.940um 100.190um 35.340um 112.070um
paint m3
box values 3.740um 0.000um 4.140um 155.890um
paint m3
box values 66.140um 0.000um 66.540um 155.890um
paint m3
box values 4.540um 0.000um 4.940um 99.790um
paint m3
box values 65.340um 0.000um 65.740um 99.790um
paint m3
box values 5.340um 0.000um 5.740um 65.020um
paint m3
box values 64.540um 0.000um 64.940um 65.020um
paint m3
box values 6.140um 24.550um 6.540um 76.530um
paint m3
box values 63.740um 24.550um 64.140um 76.530um
paint m3
box values 6.940um 24.090um 7.340um 67.660um
paint m3
box values 62.940um 24.090um 63.340um 67.660um
paint m3
box values 30.940um 0.000um 31.340um 55.390um
paint m3
box values 38.940um 0.000um 39.340um 55.390um
paint m3
box values 41.340um 4.220um 41.740um 12.570um
paint m3
box values 28.540um 4.220um 28.940um 12.110um
paint m3
box values 41.340um 35.140um 41.740um 44.240um
paint m3
box values 28.540um 35.140um 28.940um 44.700um
paint m3
box values 43.740um 23.630um 44.140um 35.080um
paint m3
box values 26.140um 23.630um 26.540um 34.620um
paint m3
box values 47.740um 12.630um 48.140um 15.210um
paint m3
box values 22.140um 12.630um 22.540um 15.210um
paint m3
box values 50.140um 0.000um 50.540um 88.660um
paint m3
box values 19.740um 0.000um 20.140um 88.660um
paint m3
box values 34.940um 78.770um 35.340um 90.840um
paint m3
box values 34.140um 78.310um 34.540um 90.380um
paint m3
box values 37.340um 100.650um 37.740um 112.530um
paint m3
box values 35.740um 75.670um 36.140um 154.510um
paint m3
box values 34.140um 63.240um 34.540um 68.120um
paint m3
box values 32.540um 101.110um 32.940um 112.990um
paint m3
box values 33.340um 88.260um 33.740um 124.930um
paint m3
box values 36.540um 63.700um 36.940um 68.580um
paint m3
box values 31.740um 77.390um 32.140um 154.050um
paint m3
box values 30.940um 75.670um 31.340um 158.730um
paint m3
box values 34.140um 110.410um 34.540um 122.290um
paint m3
box values 40.540um 54.530um 40.940um 122.290um
paint m3
box values 36.540um 101.570um 36.940um 114.370um
paint m3
box values 30.140um 101.570um 30.540um 154.970um
paint m3
box values 39.740um 102.490um 40.140um 113.450um
paint m3
box values 29.340um 102.490um 29.740um 155.430um
paint m3
box values 38.140um 102.030um 38.540um 114.830um
paint m3
box values 38.940um 77.390um 39.340um 158.730um
paint m3
box values 28.540um 102.950um 28.940um 113.910um
paint m3
box values 27.740um 77.390um 28.140um 158.730um
paint m3
box values 42.940um 54.990um 43.340um 76.070um
paint m3
box values 58.140um 124.070um 58.540um 154.970um
paint m3
box values 59.740um 123.610um 60.140um 155.430um
paint m3
box values 18.500um 5.030um 25.190um 5.200um
paint mvnsc
box values 18.500um 11.130um 25.190um 11.300um
paint mvnsc
box values 17.960um 5.570um 18.130um 10.760um
paint mvnsc
box values 25.560um 5.570um 25.730um 10.760um
paint mvnsc
box values 17.960um 5.030um 18.130um 5.200um
paint mcon
box values 25.560um 5.030um 25.730um 5.200um
paint mcon
box values 28.720um 5.030um 33.540um 5.200um
paint mvpsc
box values 28.720um 10.890um 33.540um 11.060um
paint mvpsc
box values 28.180um 5.570um 28.350um 10.520um
paint mvpsc
box values 33.910um 5.570um 34.080um 10.520um
paint mvpsc
box values 28.180um 5.030um 28.350um 5.200um
paint mcon
box values 33.910um 5.030um 34.080um 5.200um
paint mcon
box values 36.740um 5.030um 41.560um 5.200um
paint mvpsc
box values 36.740um 10.890um 41.560um 11.060um
paint mvpsc
box values 36.200um 5.570um 36.370um 10.520um
paint mvpsc
box values 41.930um 5.570um 42.100um 10.520um
paint mvpsc
box values 36.200um 5.030um 36.370um 5.200um
paint mcon
box values 41.930um 5.030um 42.100um 5.200um
paint mcon
box values 45.090um 5.030um 51.780um 5.200um
paint mvnsc
box values 45.090um 11.130um 51.780um 11.300um
paint mvnsc
box values 44.550um 5.570um 44.720um 10.760um
paint mvnsc
box values 52.150um 5.570um 52.320um 10.760um
paint mvnsc
box values 44.550um 5.030um 44.720um 5.200um
paint mcon
box values 52.150um 5.030um 52.320um 5.200um
paint mcon
box values 12.980um 15.620um 23.790um 15.790um
paint mvnsc
box values 12.980um 23.050um 23.790um 23.220um
paint mvnsc
box values 12.440um 16.160um 12.610um 22.680um
paint mvnsc
box values 24.160um 16.160um 24.330um 22.680um
paint mvnsc
box values 12.440um 15.620um 12.610um 15.790um
paint mcon
box values 24.160um 15.620um 24.330um 15.790um
paint mcon
box values 27.320um 15.620um 33.540um 15.790um
paint mvpsc
box values 27.320um 22.810um 33.540um 22.980um
paint mvpsc
box values 26.780um 16.160um 26.950um 22.440um
paint mvpsc
box values 33.910um 16.160um 34.080um 22.440um
paint mvpsc
box values 26.780um 15.620um 26.950um 15.790um
paint mcon
box values 33.910um 15.620um 34.080um 15.790um
paint mcon
box values 36.740um 15.620um 42.960um 15.790um
paint mvpsc
box values 36.740um 22.810um 42.960um 22.980um
paint mvpsc
box values 36.200um 16.160um 36.370um 22.440um
paint mvpsc
box values 43.330um 16.160um 43.500um 22.440um
paint mvpsc
box values 36.200um 15.620um 36.370um 15.790um
paint mcon
box values 43.330um 15.620um 43.500um 15.790um
paint mcon
box values 46.490um 15.620um 57.300um 15.790um
paint mvnsc
box values 46.490um 23.050um 57.300um 23.220um
paint mvnsc
box values 45.950um 16.160um 46.120um 22.680um
paint mvnsc
box values 57.670um 16.160um 57.840um 22.680um
paint mvnsc
box values 45.950um 15.620um 46.120um 15.790um
paint mcon
box values 57.670um 15.620um 57.840um 15.790um
paint mcon
box values 18.500um 27.540um 25.190um 27.710um
paint mvnsc
box values 18.500um 33.640um 25.190um 33.810um
paint mvnsc
box values 17.960um 28.080um 18.130um 33.270um
paint mvnsc
box values 25.560um 28.080um 25.730um 33.270um
paint mvnsc
box values 17.960um 27.540um 18.130um 27.710um
paint mcon
box values 25.560um 27.540um 25.730um 27.710um
paint mcon
box values 28.720um 27.540um 33.540um 27.710um
paint mvpsc
box values 28.720um 33.400um 33.540um 33.570um
paint mvpsc
box values 28.180um 28.080um 28.350um 33.030um
paint mvpsc
box values 33.910um 28.080um 34.080um 33.030um
paint mvpsc
box values 28.180um 27.540um 28.350um 27.710um
paint mcon
box values 33.910um 27.540um 34.080um 27.710um
paint mcon
box values 36.740um 27.540um 41.560um 27.710um
paint mvpsc
box values 36.740um 33.400um 41.560um 33.570um
paint mvpsc
box values 36.200um 28.080um 36.370um 33.030um
paint mvpsc
box values 41.930um 28.080um 42.100um 33.030um
paint mvpsc
box values 36.200um 27.540um 36.370um 27.710um
paint mcon
box values 41.930um 27.540um 42.100um 27.710um
paint mcon
box values 45.090um 27.540um 51.780um 27.710um
paint mvnsc
box values 45.090um 33.640um 51.780um 33.810um
paint mvnsc
box values 44.550um 28.080um 44.720um 33.270um
paint mvnsc
box values 52.150um 28.080um 52.320um 33.270um
paint mvnsc
box values 44.550um 27.540um 44.720um 27.710um
paint mcon
box values 52.150um 27.540um 52.320um 27.710um
paint mcon
box values 25.050um 38.130um 27.010um 38.300um
paint mvpsc
box values 25.050um 40.410um 27.010um 40.580um
paint mvpsc
box values 24.510um 38.670um 24.680um 40.040um
paint mvpsc
box values 27.380um 38.670um 27.550um 40.040um
paint mvpsc
box values 24.510um 38.130um 24.680um 38.300um
paint mcon
box values 27.380um 38.130um 27.550um 38.300um
paint mcon
box values 30.210um 38.130um 40.070um 38.300um
paint mvpsc
box values 30.210um 40.620um 40.070um 40.790um
paint mvpsc
box values 29.670um 38.670um 29.840um 40.250um
paint mvpsc
box values 40.440um 38.670um 40.610um 40.250um
paint mvpsc
box values 29.670um 38.130um 29.840um 38.300um
paint mcon
box values 40.440um 38.130um 40.610um 38.300um
paint mcon
box values 43.270um 38.130um 45.230um 38.300um
paint mvpsc
box values 43.270um 40.410um 45.230um 40.580um
paint mvpsc
box values 42.730um 38.670um 42.900um 40.040um
paint mvpsc
box values 45.600um 38.670um 45.770um 40.040um
paint mvpsc
box values 42.730um 38.130um 42.900um 38.300um
paint mcon
box values 45.600um 38.130um 45.770um 38.300um
paint mcon
box values 22.950um 45.570um 25.270um 45.740um
paint mvnsc
box values 22.950um 48.090um 25.270um 48.260um
paint mvnsc
box values 22.410um 46.110um 22.580um 47.720um
paint mvnsc
box values 25.640um 46.110um 25.810um 47.720um
paint mvnsc
box values 22.410um 45.570um 22.580um 45.740um
paint mcon
box values 25.640um 45.570um 25.810um 45.740um
paint mcon
box values 29.130um 45.570um 41.150um 45.740um
paint mvnsc
box values 29.130um 49.470um 41.150um 49.640um
paint mvnsc
box values 28.590um 46.110um 28.760um 49.100um
paint mvnsc
box values 41.520um 46.110um 41.690um 49.100um
paint mvnsc
box values 28.590um 45.570um 28.760um 45.740um
paint mcon
box values 41.520um 45.570um 41.690um 45.740um
paint mcon
box values 45.010um 45.570um 47.330um 45.740um
paint mvnsc
box values 45.010um 48.090um 47.330um 48.260um
paint mvnsc
box values 44.470um 46.110um 44.640um 47.720um
paint mvnsc
box values 47.700um 46.110um 47.870um 47.720um
paint mvnsc
box values 44.470um 45.570um 44.640um 45.740um
paint mcon
box values 47.700um 45.570um 47.870um 45.740um
paint mcon
box values 9.870um 55.800um 17.010um 55.970um
paint mvpsc
box values 9.870um 62.660um 17.010um 62.830um
paint mvpsc
box values 9.330um 56.340um 9.500um 62.290um
paint mvpsc
box values 17.380um 56.340um 17.550um 62.290um
paint mvpsc
box values 9.330um 55.800um 9.500um 55.970um
paint mcon
box values 17.380um 55.800um 17.550um 55.970um
paint mcon
box values 20.210um 55.800um 51.070um 55.970um
paint mvpsc
box values 20.210um 62.660um 51.070um 62.830um
paint mvpsc
box values 19.670um 56.340um 19.840um 62.290um
paint mvpsc
box values 51.440um 56.340um 51.610um 62.290um
paint mvpsc
box values 19.670um 55.800um 19.840um 55.970um
paint mcon
box values 51.440um 55.800um 51.610um 55.970um
paint mcon
box values 54.270um 55.800um 60.410um 55.970um
paint mvpsc
box values 54.270um 61.660um 60.410um 61.830um
paint mvpsc
box values 53.730um 56.340um 53.900um 61.290um
paint mvpsc
box values 60.780um 56.340um 60.950um 61.290um
paint mvpsc
box values 53.730um 55.800um 53.900um 55.970um
paint mcon
box values 60.780um 55.800um 60.950um 55.970um
paint mcon
box values 22.090um 68.990um 48.190um 69.160um
paint mvnsc
box values 22.090um 75.090um 48.190um 75.260um
paint mvnsc
box values 21.550um 69.530um 21.720um 74.720um
paint mvnsc
box values 48.560um 69.530um 48.730um 74.720um
paint mvnsc
box values 21.550um 68.990um 21.720um 69.160um
paint mcon
box values 48.560um 68.990um 48.730um 69.160um
paint mcon
box values 23.450um 79.580um 25.270um 79.750um
paint mvnsc
box values 23.450um 83.680um 25.270um 83.850um
paint mvnsc
box values 22.910um 80.120um 23.080um 83.310um
paint mvnsc
box values 25.640um 80.120um 25.810um 83.310um
paint mvnsc
box values 22.910um 79.580um 23.080um 79.750um
paint mcon
box values 25.640um 79.580um 25.810um 79.750um
paint mcon
box values 29.130um 79.580um 41.150um 79.750um
paint mvnsc
box values 29.130um 87.680um 41.150um 87.850um
paint mvnsc
box values 28.590um 80.120um 28.760um 87.310um
paint mvnsc
box values 41.520um 80.120um 41.690um 87.310um
paint mvnsc
box values 28.590um 79.580um 28.760um 79.750um
paint mcon
box values 41.520um 79.580um 41.690um 79.750um
paint mcon
box values 45.010um 79.580um 46.830um 79.750um
paint mvnsc
box values 45.010um 83.680um 46.830um 83.850um
paint mvnsc
box values 44.470um 80.120um 44.640um 83.310um
paint mvnsc
box values 47.200um 80.120um 47.370um 83.310um
paint mvnsc
box values 44.470um 79.580um 44.640um 79.750um
paint mcon
box values 47.200um 79.580um 47.370um 79.750um
paint mcon
box values 8.390um 91.250um 61.890um 91.420um
paint mvnsc
box values 8.390um 98.350um 61.890um 98.520um
paint mvnsc
box values 7.850um 91.790um 8.020um 97.980um
paint mvnsc
box values 62.260um 91.790um 62.430um 97.980um
paint mvnsc
box values 7.850um 91.250um 8.020um 91.420um
paint mcon
box values 62.260um 91.250um 62.430um 91.420um
paint mcon
box values 9.350um 103.760um 60.930um 103.930um
paint mvpsc
box values 9.350um 121.310um 60.930um 121.480um
paint mvpsc
box values 8.810um 104.300um 8.980um 120.940um
paint mvpsc
box values 61.300um 104.300um 61.470um 120.940um
paint mvpsc
box values 8.810um 103.760um 8.980um 103.930um
paint mcon
box values 61.300um 103.760um 61.470um 103.930um
paint mcon
box values 3.090um 126.260um 67.190um 126.430um
paint psc
box values 3.090um 151.230um 67.190um 151.400um
paint psc
box values 2.550um 126.800um 2.720um 150.860um
paint psc
box values 67.560um 126.800um 67.730um 150.860um
paint psc
box values 2.550um 126.260um 2.720um 126.430um
paint mcon
box values 67.560um 126.260um 67.730um 126.430um
paint mcon
box values 9.350um 112.535um 60.930um 112.705um
paint mvpsc
box values 10.980um 12.670um 11.300um 12.990um
paint via3
box values 11.000um 12.690um 11.280um 12.970um
paint via2
box values 11.800um 2.900um 12.080um 3.180um
paint via2
box values 19.280um 11.780um 19.540um 12.040um
paint via1
box values 20.070um 11.780um 20.330um 12.040um
paint via1
box values 18.885um 3.830um 19.145um 4.090um
paint via1
box values 19.675um 3.370um 19.935um 3.630um
paint via1
box values 20.465um 3.830um 20.725um 4.090um
paint via1
box values 22.110um 12.700um 22.370um 12.960um
paint via1
box values 21.715um 4.290um 21.975um 4.550um
paint via1
box values 22.505um 3.370um 22.765um 3.630um
paint via1
box values 24.150um 12.240um 24.410um 12.500um
paint via1
box values 23.755um 4.290um 24.015um 4.550um
paint via1
box values 24.545um 3.370um 24.805um 3.630um
paint via1
box values 29.320um 11.780um 29.580um 12.040um
paint via1
box values 28.925um 3.830um 29.185um 4.090um
paint via1
box values 29.715um 2.910um 29.975um 3.170um
paint via1
box values 31.000um 12.700um 31.260um 12.960um
paint via1
box values 30.605um 4.290um 30.865um 4.550um
paint via1
box values 31.395um 2.910um 31.655um 3.170um
paint via1
box values 32.680um 12.240um 32.940um 12.500um
paint via1
box values 32.285um 4.290um 32.545um 4.550um
paint via1
box values 33.075um 2.910um 33.335um 3.170um
paint via1
box values 37.340um 11.780um 37.600um 12.040um
paint via1
box values 37.735um 4.290um 37.995um 4.550um
paint via1
box values 36.945um 2.910um 37.205um 3.170um
paint via1
box values 39.020um 12.700um 39.280um 12.960um
paint via1
box values 39.415um 4.290um 39.675um 4.550um
paint via1
box values 38.625um 2.910um 38.885um 3.170um
paint via1
box values 40.700um 12.240um 40.960um 12.500um
paint via1
box values 41.095um 3.830um 41.355um 4.090um
paint via1
box values 40.305um 2.910um 40.565um 3.170um
paint via1
box values 45.870um 11.780um 46.130um 12.040um
paint via1
box values 46.265um 4.290um 46.525um 4.550um
paint via1
box values 45.475um 3.370um 45.735um 3.630um
paint via1
box values 47.910um 12.700um 48.170um 12.960um
paint via1
box values 48.305um 4.290um 48.565um 4.550um
paint via1
box values 47.515um 3.370um 47.775um 3.630um
paint via1
box values 50.740um 12.240um 51.000um 12.500um
paint via1
box values 49.950um 12.240um 50.210um 12.500um
paint via1
box values 51.135um 3.830um 51.395um 4.090um
paint via1
box values 50.345um 3.370um 50.605um 3.630um
paint via1
box values 49.555um 3.830um 49.815um 4.090um
paint via1
box values 58.980um 12.670um 59.300um 12.990um
paint via3
box values 59.000um 12.690um 59.280um 12.970um
paint via2
box values 58.200um 2.900um 58.480um 3.180um
paint via2
box values 14.010um 24.620um 14.270um 24.880um
paint via1
box values 15.300um 24.620um 15.560um 24.880um
paint via1
box values 16.590um 24.620um 16.850um 24.880um
paint via1
box values 17.880um 24.620um 18.140um 24.880um
paint via1
box values 19.170um 24.620um 19.430um 24.880um
paint via1
box values 20.460um 24.620um 20.720um 24.880um
paint via1
box values 13.365um 14.420um 13.625um 14.680um
paint via1
box values 14.655um 13.960um 14.915um 14.220um
paint via1
box values 15.945um 14.420um 16.205um 14.680um
paint via1
box values 17.235um 13.960um 17.495um 14.220um
paint via1
box values 18.525um 14.420um 18.785um 14.680um
paint via1
box values 19.815um 13.960um 20.075um 14.220um
paint via1
box values 21.105um 14.420um 21.365um 14.680um
paint via1
box values 22.750um 23.700um 23.010um 23.960um
paint via1
box values 22.355um 14.880um 22.615um 15.140um
paint via1
box values 23.145um 14.420um 23.405um 14.680um
paint via1
box values 27.920um 23.700um 28.180um 23.960um
paint via1
box values 27.525um 14.880um 27.785um 15.140um
paint via1
box values 28.315um 14.420um 28.575um 14.680um
paint via1
box values 29.850um 24.160um 30.110um 24.420um
paint via1
box values 31.140um 24.160um 31.400um 24.420um
paint via1
box values 32.430um 24.160um 32.690um 24.420um
paint via1
box values 29.205um 14.420um 29.465um 14.680um
paint via1
box values 30.495um 13.500um 30.755um 13.760um
paint via1
box values 31.785um 14.420um 32.045um 14.680um
paint via1
box values 33.075um 13.500um 33.335um 13.760um
paint via1
box values 40.170um 24.160um 40.430um 24.420um
paint via1
box values 38.880um 24.160um 39.140um 24.420um
paint via1
box values 37.590um 24.160um 37.850um 24.420um
paint via1
box values 40.815um 14.420um 41.075um 14.680um
paint via1
box values 39.525um 13.500um 39.785um 13.760um
paint via1
box values 38.235um 14.420um 38.495um 14.680um
paint via1
box values 36.945um 13.500um 37.205um 13.760um
paint via1
box values 42.100um 23.700um 42.360um 23.960um
paint via1
box values 42.495um 14.880um 42.755um 15.140um
paint via1
box values 41.705um 14.420um 41.965um 14.680um
paint via1
box values 47.270um 23.700um 47.530um 23.960um
paint via1
box values 47.665um 14.880um 47.925um 15.140um
paint via1
box values 46.875um 14.420um 47.135um 14.680um
paint via1
box values 56.010um 24.620um 56.270um 24.880um
paint via1
box values 54.720um 24.620um 54.980um 24.880um
paint via1
box values 53.430um 24.620um 53.690um 24.880um
paint via1
box values 52.140um 24.620um 52.400um 24.880um
paint via1
box values 50.850um 24.620um 51.110um 24.880um
paint via1
box values 49.560um 24.620um 49.820um 24.880um
paint via1
box values 56.655um 14.420um 56.915um 14.680um
paint via1
box values 55.365um 13.960um 55.625um 14.220um
paint via1
box values 54.075um 14.420um 54.335um 14.680um
paint via1
box values 52.785um 13.960um 53.045um 14.220um
paint via1
box values 51.495um 14.420um 51.755um 14.680um
paint via1
box values 50.205um 13.960um 50.465um 14.220um
paint via1
box values 48.915um 14.420um 49.175um 14.680um
paint via1
box values 19.280um 35.210um 19.540um 35.470um
paint via1
box values 20.070um 35.210um 20.330um 35.470um
paint via1
box values 18.885um 25.420um 19.145um 25.680um
paint via1
box values 19.675um 26.340um 19.935um 26.600um
paint via1
box values 20.465um 25.420um 20.725um 25.680um
paint via1
box values 22.110um 35.210um 22.370um 35.470um
paint via1
box values 21.715um 26.800um 21.975um 27.060um
paint via1
box values 22.505um 25.880um 22.765um 26.140um
paint via1
box values 24.150um 34.750um 24.410um 35.010um
paint via1
box values 23.755um 26.800um 24.015um 27.060um
paint via1
box values 24.545um 25.880um 24.805um 26.140um
paint via1
box values 29.320um 35.210um 29.580um 35.470um
paint via1
box values 28.925um 25.880um 29.185um 26.140um
paint via1
box values 29.715um 26.340um 29.975um 26.600um
paint via1
box values 31.000um 35.210um 31.260um 35.470um
paint via1
box values 30.605um 26.800um 30.865um 27.060um
paint via1
box values 31.395um 26.800um 31.655um 27.060um
paint via1
box values 32.680um 34.750um 32.940um 35.010um
paint via1
box values 32.285um 26.800um 32.545um 27.060um
paint via1
box values 33.075um 25.420um 33.335um 25.680um
paint via1
box values 37.340um 34.290um 37.600um 34.550um
paint via1
box values 37.735um 26.800um 37.995um 27.060um
paint via1
box values 36.945um 25.420um 37.205um 25.680um
paint via1
box values 39.020um 35.210um 39.280um 35.470um
paint via1
box values 39.415um 26.800um 39.675um 27.060um
paint via1
box values 38.625um 26.800um 38.885um 27.060um
paint via1
box values 40.700um 35.210um 40.960um 35.470um
paint via1
box values 41.095um 25.880um 41.355um 26.140um
paint via1
box values 40.305um 26.340um 40.565um 26.600um
paint via1
box values 45.870um 34.290um 46.130um 34.550um
paint via1
box values 46.265um 26.800um 46.525um 27.060um
paint via1
box values 45.475um 25.880um 45.735um 26.140um
paint via1
box values 47.910um 35.210um 48.170um 35.470um
paint via1
box values 48.305um 26.800um 48.565um 27.060um
paint via1
box values 47.515um 25.880um 47.775um 26.140um
paint via1
box values 50.740um 35.210um 51.000um 35.470um
paint via1
box values 49.950um 35.210um 50.210um 35.470um
paint via1
box values 51.135um 25.420um 51.395um 25.680um
paint via1
box values 50.345um 26.340um 50.605um 26.600um
paint via1
box values 49.555um 25.420um 49.815um 25.680um
paint via1
box values 25.900um 42.190um 26.160um 42.450um
paint via1
box values 25.255um 36.930um 25.515um 37.190um
paint via1
box values 26.545um 37.390um 26.805um 37.650um
paint via1
box values 30.810um 42.650um 31.070um 42.910um
paint via1
box values 30.415um 36.010um 30.675um 36.270um
paint via1
box values 31.205um 36.010um 31.465um 36.270um
paint via1
box values 32.490um 41.270um 32.750um 41.530um
paint via1
box values 32.095um 36.930um 32.355um 37.190um
paint via1
box values 32.885um 36.010um 33.145um 36.270um
paint via1
box values 34.170um 41.730um 34.430um 41.990um
paint via1
box values 33.775um 36.470um 34.035um 36.730um
paint via1
box values 34.565um 36.010um 34.825um 36.270um
paint via1
box values 35.850um 41.730um 36.110um 41.990um
paint via1
box values 36.245um 36.470um 36.505um 36.730um
paint via1
box values 35.455um 36.010um 35.715um 36.270um
paint via1
box values 37.530um 41.270um 37.790um 41.530um
paint via1
box values 37.925um 36.930um 38.185um 37.190um
paint via1
box values 37.135um 36.010um 37.395um 36.270um
paint via1
box values 39.210um 42.650um 39.470um 42.910um
paint via1
box values 39.605um 36.010um 39.865um 36.270um
paint via1
box values 38.815um 36.010um 39.075um 36.270um
paint via1
box values 44.120um 42.190um 44.380um 42.450um
paint via1
box values 44.765um 36.470um 45.025um 36.730um
paint via1
box values 43.475um 37.390um 43.735um 37.650um
paint via1
box values 23.980um 51.500um 24.240um 51.760um
paint via1
box values 23.335um 44.370um 23.595um 44.630um
paint via1
box values 24.625um 44.830um 24.885um 45.090um
paint via1
box values 29.910um 51.040um 30.170um 51.300um
paint via1
box values 29.515um 43.450um 29.775um 43.710um
paint via1
box values 30.305um 43.450um 30.565um 43.710um
paint via1
box values 31.950um 50.120um 32.210um 50.380um
paint via1
box values 31.555um 44.370um 31.815um 44.630um
paint via1
box values 32.345um 43.450um 32.605um 43.710um
paint via1
box values 33.990um 50.580um 34.250um 50.840um
paint via1
box values 33.595um 43.910um 33.855um 44.170um
paint via1
box values 34.385um 43.450um 34.645um 43.710um
paint via1
box values 36.030um 50.580um 36.290um 50.840um
paint via1
box values 36.425um 43.910um 36.685um 44.170um
paint via1
box values 35.635um 43.450um 35.895um 43.710um
paint via1
box values 38.070um 50.120um 38.330um 50.380um
paint via1
box values 38.465um 44.370um 38.725um 44.630um
paint via1
box values 37.675um 43.450um 37.935um 43.710um
paint via1
box values 40.110um 51.040um 40.370um 51.300um
paint via1
box values 40.505um 43.450um 40.765um 43.710um
paint via1
box values 39.715um 43.450um 39.975um 43.710um
paint via1
box values 46.040um 51.500um 46.300um 51.760um
paint via1
box values 46.685um 43.910um 46.945um 44.170um
paint via1
box values 45.395um 44.830um 45.655um 45.090um
paint via1
box values 12.220um 64.690um 12.480um 64.950um
paint via1
box values 10.075um 54.140um 10.335um 54.400um
paint via1
box values 14.365um 52.300um 14.625um 52.560um
paint via1
box values 15.900um 64.230um 16.160um 64.490um
paint via1
box values 15.255um 53.680um 15.515um 53.940um
paint via1
box values 16.545um 52.300um 16.805um 52.560um
paint via1
box values 22.560um 65.150um 22.820um 65.410um
paint via1
box values 20.415um 52.300um 20.675um 52.560um
paint via1
box values 24.705um 52.300um 24.965um 52.560um
paint via1
box values 27.740um 64.690um 28.000um 64.950um
paint via1
box values 25.595um 52.760um 25.855um 53.020um
paint via1
box values 29.885um 52.300um 30.145um 52.560um
paint via1
box values 32.920um 64.690um 33.180um 64.950um
paint via1
box values 30.775um 55.060um 31.035um 55.320um
paint via1
box values 35.065um 52.300um 35.325um 52.560um
paint via1
box values 38.100um 64.690um 38.360um 64.950um
paint via1
box values 40.245um 55.060um 40.505um 55.320um
paint via1
box values 35.955um 52.300um 36.215um 52.560um
paint via1
box values 43.280um 64.690um 43.540um 64.950um
paint via1
box values 45.425um 53.220um 45.685um 53.480um
paint via1
box values 41.135um 52.300um 41.395um 52.560um
paint via1
box values 48.460um 65.150um 48.720um 65.410um
paint via1
box values 50.605um 52.300um 50.865um 52.560um
paint via1
box values 46.315um 52.300um 46.575um 52.560um
paint via1
box values 55.620um 63.310um 55.880um 63.570um
paint via1
box values 54.475um 55.060um 54.735um 55.320um
paint via1
box values 56.765um 54.140um 57.025um 54.400um
paint via1
box values 58.800um 63.770um 59.060um 64.030um
paint via1
box values 57.655um 54.600um 57.915um 54.860um
paint via1
box values 59.945um 54.140um 60.205um 54.400um
paint via1
box values 23.120um 76.200um 23.380um 76.460um
paint via1
box values 22.475um 66.870um 22.735um 67.130um
paint via1
box values 23.765um 66.410um 24.025um 66.670um
paint via1
box values 25.660um 76.200um 25.920um 76.460um
paint via1
box values 25.015um 67.330um 25.275um 67.590um
paint via1
box values 26.305um 66.410um 26.565um 66.670um
paint via1
box values 28.200um 76.200um 28.460um 76.460um
paint via1
box values 27.555um 67.790um 27.815um 68.050um
paint via1
box values 28.845um 66.410um 29.105um 66.670um
paint via1
box values 30.740um 76.200um 31.000um 76.460um
paint via1
box values 30.095um 68.250um 30.355um 68.510um
paint via1
box values 31.385um 66.410um 31.645um 66.670um
paint via1
box values 33.280um 75.740um 33.540um 76.000um
paint via1
box values 32.635um 65.950um 32.895um 66.210um
paint via1
box values 33.925um 67.790um 34.185um 68.050um
paint via1
box values 35.820um 75.740um 36.080um 76.000um
paint via1
box values 35.175um 65.950um 35.435um 66.210um
paint via1
box values 36.465um 68.250um 36.725um 68.510um
paint via1
box values 39.860um 75.740um 40.120um 76.000um
paint via1
box values 37.715um 68.250um 37.975um 68.510um
paint via1
box values 42.005um 66.410um 42.265um 66.670um
paint via1
box values 45.400um 75.740um 45.660um 76.000um
paint via1
box values 43.255um 67.790um 43.515um 68.050um
paint via1
box values 47.545um 66.410um 47.805um 66.670um
paint via1
box values 24.230um 88.330um 24.490um 88.590um
paint via1
box values 23.835um 77.460um 24.095um 77.720um
paint via1
box values 24.625um 77.920um 24.885um 78.180um
paint via1
box values 29.910um 88.790um 30.170um 89.050um
paint via1
box values 29.515um 77.000um 29.775um 77.260um
paint via1
box values 30.305um 77.000um 30.565um 77.260um
paint via1
box values 31.950um 88.330um 32.210um 88.590um
paint via1
box values 31.555um 77.920um 31.815um 78.180um
paint via1
box values 32.345um 78.380um 32.605um 78.640um
paint via1
box values 33.990um 88.330um 34.250um 88.590um
paint via1
box values 33.595um 77.460um 33.855um 77.720um
paint via1
box values 34.385um 78.840um 34.645um 79.100um
paint via1
box values 36.030um 88.330um 36.290um 88.590um
paint via1
box values 36.425um 77.460um 36.685um 77.720um
paint via1
box values 35.635um 78.840um 35.895um 79.100um
paint via1
box values 38.070um 88.330um 38.330um 88.590um
paint via1
box values 38.465um 77.920um 38.725um 78.180um
paint via1
box values 37.675um 78.380um 37.935um 78.640um
paint via1
box values 40.110um 88.790um 40.370um 89.050um
paint via1
box values 40.505um 77.000um 40.765um 77.260um
paint via1
box values 39.715um 77.000um 39.975um 77.260um
paint via1
box values 45.790um 88.330um 46.050um 88.590um
paint via1
box values 46.185um 77.460um 46.445um 77.720um
paint via1
box values 45.395um 77.920um 45.655um 78.180um
paint via1
box values 9.920um 99.460um 10.180um 99.720um
paint via1
box values 8.775um 89.590um 9.035um 89.850um
paint via1
box values 11.065um 89.590um 11.325um 89.850um
paint via1
box values 13.460um 99.000um 13.720um 99.260um
paint via1
box values 15.750um 99.000um 16.010um 99.260um
paint via1
box values 12.315um 90.050um 12.575um 90.310um
paint via1
box values 14.605um 89.590um 14.865um 89.850um
paint via1
box values 16.895um 90.050um 17.155um 90.310um
paint via1
box values 19.290um 99.000um 19.550um 99.260um
paint via1
box values 21.580um 99.000um 21.840um 99.260um
paint via1
box values 18.145um 90.510um 18.405um 90.770um
paint via1
box values 20.435um 89.590um 20.695um 89.850um
paint via1
box values 22.725um 90.510um 22.985um 90.770um
paint via1
box values 25.120um 99.000um 25.380um 99.260um
paint via1
box values 27.410um 99.000um 27.670um 99.260um
paint via1
box values 23.975um 90.050um 24.235um 90.310um
paint via1
box values 26.265um 89.590um 26.525um 89.850um
paint via1
box values 28.555um 90.050um 28.815um 90.310um
paint via1
box values 30.950um 99.000um 31.210um 99.260um
paint via1
box values 33.240um 99.000um 33.500um 99.260um
paint via1
box values 29.805um 90.510um 30.065um 90.770um
paint via1
box values 32.095um 89.590um 32.355um 89.850um
paint via1
box values 34.385um 90.510um 34.645um 90.770um
paint via1
box values 36.780um 99.000um 37.040um 99.260um
paint via1
box values 39.070um 99.000um 39.330um 99.260um
paint via1
box values 35.635um 90.510um 35.895um 90.770um
paint via1
box values 37.925um 89.590um 38.185um 89.850um
paint via1
box values 40.215um 90.510um 40.475um 90.770um
paint via1
box values 42.610um 99.000um 42.870um 99.260um
paint via1
box values 44.900um 99.000um 45.160um 99.260um
paint via1
box values 41.465um 90.050um 41.725um 90.310um
paint via1
box values 43.755um 89.590um 44.015um 89.850um
paint via1
box values 46.045um 90.050um 46.305um 90.310um
paint via1
box values 48.440um 99.000um 48.700um 99.260um
paint via1
box values 50.730um 99.000um 50.990um 99.260um
paint via1
box values 47.295um 90.510um 47.555um 90.770um
paint via1
box values 49.585um 89.590um 49.845um 89.850um
paint via1
box values 51.875um 90.510um 52.135um 90.770um
paint via1
box values 54.270um 99.000um 54.530um 99.260um
paint via1
box values 56.560um 99.000um 56.820um 99.260um
paint via1
box values 53.125um 90.050um 53.385um 90.310um
paint via1
box values 55.415um 89.590um 55.675um 89.850um
paint via1
box values 57.705um 90.050um 57.965um 90.310um
paint via1
box values 60.100um 99.460um 60.360um 99.720um
paint via1
box values 58.955um 89.590um 59.215um 89.850um
paint via1
box values 61.245um 89.590um 61.505um 89.850um
paint via1
box values 11.700um 110.940um 11.960um 111.200um
paint via1
box values 9.555um 100.260um 9.815um 100.520um
paint via1
box values 13.845um 100.260um 14.105um 100.520um
paint via1
box values 16.880um 110.480um 17.140um 110.740um
paint via1
box values 14.735um 101.180um 14.995um 101.440um
paint via1
box values 19.025um 100.720um 19.285um 100.980um
paint via1
box values 22.060um 110.480um 22.320um 110.740um
paint via1
box values 19.915um 102.100um 20.175um 102.360um
paint via1
box values 24.205um 102.560um 24.465um 102.820um
paint via1
box values 27.240um 110.480um 27.500um 110.740um
paint via1
box values 25.095um 103.020um 25.355um 103.280um
paint via1
box values 29.385um 101.640um 29.645um 101.900um
paint via1
box values 32.420um 110.480um 32.680um 110.740um
paint via1
box values 30.275um 101.180um 30.535um 101.440um
paint via1
box values 34.565um 100.720um 34.825um 100.980um
paint via1
box values 37.600um 110.480um 37.860um 110.740um
paint via1
box values 35.455um 101.180um 35.715um 101.440um
paint via1
box values 39.745um 100.720um 40.005um 100.980um
paint via1
box values 42.780um 110.480um 43.040um 110.740um
paint via1
box values 40.635um 102.100um 40.895um 102.360um
paint via1
box values 44.925um 102.560um 45.185um 102.820um
paint via1
box values 47.960um 110.480um 48.220um 110.740um
paint via1
box values 45.815um 103.020um 46.075um 103.280um
paint via1
box values 50.105um 101.640um 50.365um 101.900um
paint via1
box values 53.140um 110.480um 53.400um 110.740um
paint via1
box values 50.995um 101.180um 51.255um 101.440um
paint via1
box values 55.285um 100.720um 55.545um 100.980um
paint via1
box values 58.320um 110.940um 58.580um 111.200um
paint via1
box values 56.175um 100.260um 56.435um 100.520um
paint via1
box values 60.465um 100.260um 60.725um 100.520um
paint via1
box values 11.700um 122.420um 11.960um 122.680um
paint via1
box values 9.555um 111.740um 9.815um 112.000um
paint via1
box values 13.845um 111.740um 14.105um 112.000um
paint via1
box values 16.880um 121.960um 17.140um 122.220um
paint via1
box values 14.735um 112.660um 14.995um 112.920um
paint via1
box values 19.025um 112.200um 19.285um 112.460um
paint via1
box values 22.060um 121.960um 22.320um 122.220um
paint via1
box values 19.915um 113.580um 20.175um 113.840um
paint via1
box values 24.205um 114.040um 24.465um 114.300um
paint via1
box values 27.240um 121.960um 27.500um 122.220um
paint via1
box values 25.095um 114.500um 25.355um 114.760um
paint via1
box values 29.385um 113.120um 29.645um 113.380um
paint via1
box values 32.420um 121.960um 32.680um 122.220um
paint via1
box values 30.275um 112.660um 30.535um 112.920um
paint via1
box values 34.565um 112.200um 34.825um 112.460um
paint via1
box values 37.600um 121.960um 37.860um 122.220um
paint via1
box values 35.455um 112.660um 35.715um 112.920um
paint via1
box values 39.745um 112.200um 40.005um 112.460um
paint via1
box values 42.780um 121.960um 43.040um 122.220um
paint via1
box values 40.635um 113.580um 40.895um 113.840um
paint via1
box values 44.925um 114.040um 45.185um 114.300um
paint via1
box values 47.960um 121.960um 48.220um 122.220um
paint via1
box values 45.815um 114.500um 46.075um 114.760um
paint via1
box values 50.105um 113.120um 50.365um 113.380um
paint via1
box values 53.140um 121.960um 53.400um 122.220um
paint via1
box values 50.995um 112.660um 51.255um 112.920um
paint via1
box values 55.285um 112.200um 55.545um 112.460um
paint via1
box values 58.320um 122.420um 58.580um 122.680um
paint via1
box values 56.175um 111.740um 56.435um 112.000um
paint via1
box values 60.465um 111.740um 60.725um 112.000um
paint via1
box values 3.855um 123.220um 4.115um 123.480um
paint via1
box values 3.855um 155.560um 4.115um 155.820um
paint via1
box values 5.865um 123.680um 6.125um 123.940um
paint via1
box values 5.865um 155.100um 6.125um 155.360um
paint via1
box values 7.875um 124.140um 8.135um 124.400um
paint via1
box values 7.875um 154.640um 8.135um 154.900um
paint via1
box values 9.885um 124.600um 10.145um 124.860um
paint via1
box values 9.885um 154.180um 10.145um 154.440um
paint via1
box values 11.895um 125.060um 12.155um 125.320um
paint via1
box values 11.895um 153.720um 12.155um 153.980um
paint via1
box values 13.905um 123.680um 14.165um 123.940um
paint via1
box values 13.905um 153.260um 14.165um 153.520um
paint via1
box values 15.915um 124.140um 16.175um 124.400um
paint via1
box values 15.915um 152.800um 16.175um 153.060um
paint via1
box values 17.925um 123.680um 18.185um 123.940um
paint via1
box values 17.925um 153.260um 18.185um 153.520um
paint via1
box values 19.935um 124.140um 20.195um 124.400um
paint via1
box values 19.935um 152.800um 20.195um 153.060um
paint via1
box values 21.945um 124.600um 22.205um 124.860um
paint via1
box values 21.945um 153.260um 22.205um 153.520um
paint via1
box values 23.955um 123.680um 24.215um 123.940um
paint via1
box values 23.955um 152.800um 24.215um 153.060um
paint via1
box values 25.965um 124.140um 26.225um 124.400um
paint via1
box values 25.965um 152.340um 26.225um 152.600um
paint via1
box values 27.975um 125.060um 28.235um 125.320um
paint via1
box values 27.975um 151.880um 28.235um 152.140um
paint via1
box values 29.985um 124.140um 30.245um 124.400um
paint via1
box values 29.985um 152.800um 30.245um 153.060um
paint via1
box values 31.995um 125.520um 32.255um 125.780um
paint via1
box values 31.995um 152.340um 32.255um 152.600um
paint via1
box values 34.005um 125.060um 34.265um 125.320um
paint via1
box values 34.005um 153.260um 34.265um 153.520um
paint via1
box values 36.015um 123.680um 36.275um 123.940um
paint via1
box values 36.015um 151.880um 36.275um 152.140um
paint via1
box values 38.025um 125.520um 38.285um 125.780um
paint via1
box values 38.025um 154.180um 38.285um 154.440um
paint via1
box values 40.035um 124.140um 40.295um 124.400um
paint via1
box values 40.035um 154.640um 40.295um 154.900um
paint via1
box values 42.045um 123.680um 42.305um 123.940um
paint via1
box values 42.045um 155.100um 42.305um 155.360um
paint via1
box values 44.055um 124.140um 44.315um 124.400um
paint via1
box values 44.055um 154.180um 44.315um 154.440um
paint via1
box values 46.065um 123.680um 46.325um 123.940um
paint via1
box values 46.065um 154.640um 46.325um 154.900um
paint via1
box values 48.075um 125.060um 48.335um 125.320um
paint via1
box values 48.075um 154.180um 48.335um 154.440um
paint via1
box values 50.085um 124.140um 50.345um 124.400um
paint via1
box values 50.085um 153.720um 50.345um 153.980um
paint via1
box values 52.095um 123.680um 52.355um 123.940um
paint via1
box values 52.095um 154.640um 52.355um 154.900um
paint via1
box values 54.105um 124.140um 54.365um 124.400um
paint via1
box values 54.105um 153.720um 54.365um 153.980um
paint via1
box values 56.115um 123.680um 56.375um 123.940um
paint via1
box values 56.115um 154.640um 56.375um 154.900um
paint via1
box values 58.125um 124.600um 58.385um 124.860um
paint via1
box values 58.125um 155.100um 58.385um 155.360um
paint via1
box values 60.135um 123.220um 60.395um 123.480um
paint via1
box values 60.135um 154.180um 60.395um 154.440um
paint via1
box values 62.145um 123.220um 62.405um 123.480um
paint via1
box values 62.145um 154.640um 62.405um 154.900um
paint via1
box values 64.155um 123.220um 64.415um 123.480um
paint via1
box values 64.155um 155.100um 64.415um 155.360um
paint via1
box values 66.165um 123.220um 66.425um 123.480um
paint via1
box values 66.165um 155.560um 66.425um 155.820um
paint via1
box values 17.915um 3.370um 18.175um 3.630um
paint via1
box values 25.515um 3.370um 25.775um 3.630um
paint via1
box values 28.135um 2.910um 28.395um 3.170um
paint via1
box values 33.865um 2.910um 34.125um 3.170um
paint via1
box values 36.155um 2.910um 36.415um 3.170um
paint via1
box values 41.885um 2.910um 42.145um 3.170um
paint via1
box values 44.505um 3.370um 44.765um 3.630um
paint via1
box values 52.105um 3.370um 52.365um 3.630um
paint via1
box values 12.395um 13.960um 12.655um 14.220um
paint via1
box values 24.115um 13.960um 24.375um 14.220um
paint via1
box values 26.735um 13.500um 26.995um 13.760um
paint via1
box values 33.865um 13.500um 34.125um 13.760um
paint via1
box values 36.155um 13.500um 36.415um 13.760um
paint via1
box values 43.285um 13.500um 43.545um 13.760um
paint via1
box values 45.905um 13.960um 46.165um 14.220um
paint via1
box values 57.625um 13.960um 57.885um 14.220um
paint via1
box values 17.915um 25.880um 18.175um 26.140um
paint via1
box values 25.515um 25.880um 25.775um 26.140um
paint via1
box values 28.135um 25.420um 28.395um 25.680um
paint via1
box values 33.865um 25.420um 34.125um 25.680um
paint via1
box values 36.155um 25.420um 36.415um 25.680um
paint via1
box values 41.885um 25.420um 42.145um 25.680um
paint via1
box values 44.505um 25.880um 44.765um 26.140um
paint via1
box values 52.105um 25.880um 52.365um 26.140um
paint via1
box values 24.465um 36.010um 24.725um 36.270um
paint via1
box values 27.335um 36.010um 27.595um 36.270um
paint via1
box values 29.625um 36.010um 29.885um 36.270um
paint via1
box values 40.395um 36.010um 40.655um 36.270um
paint via1
box values 42.685um 36.010um 42.945um 36.270um
paint via1
box values 45.555um 36.010um 45.815um 36.270um
paint via1
box values 22.365um 43.450um 22.625um 43.710um
paint via1
box values 25.595um 43.450um 25.855um 43.710um
paint via1
box values 28.545um 43.450um 28.805um 43.710um
paint via1
box values 41.475um 43.450um 41.735um 43.710um
paint via1
box values 44.425um 43.450um 44.685um 43.710um
paint via1
box values 47.655um 43.450um 47.915um 43.710um
paint via1
box values 9.285um 52.300um 9.545um 52.560um
paint via1
box values 17.335um 52.300um 17.595um 52.560um
paint via1
box values 19.625um 52.300um 19.885um 52.560um
paint via1
box values 51.395um 52.300um 51.655um 52.560um
paint via1
box values 53.685um 52.300um 53.945um 52.560um
paint via1
box values 60.735um 52.300um 60.995um 52.560um
paint via1
box values 21.505um 66.410um 21.765um 66.670um
paint via1
box values 48.515um 66.410um 48.775um 66.670um
paint via1
box values 22.865um 77.000um 23.125um 77.260um
paint via1
box values 25.595um 77.000um 25.855um 77.260um
paint via1
box values 28.545um 77.000um 28.805um 77.260um
paint via1
box values 41.475um 77.000um 41.735um 77.260um
paint via1
box values 44.425um 77.000um 44.685um 77.260um
paint via1
box values 47.155um 77.000um 47.415um 77.260um
paint via1
box values 7.805um 89.590um 8.065um 89.850um
paint via1
box values 62.215um 89.590um 62.475um 89.850um
paint via1
box values 8.765um 100.260um 9.025um 100.520um
paint via1
box values 61.255um 100.260um 61.515um 100.520um
paint via1
box values 2.505um 123.220um 2.765um 123.480um
paint via1
box values 67.515um 123.220um 67.775um 123.480um
paint via1
box values 35.000um 110.930um 35.280um 111.210um
paint via2
box values 35.000um 111.730um 35.280um 112.010um
paint via2
box values 35.000um 100.250um 35.280um 100.530um
paint via2
box values 3.800um 2.900um 4.080um 3.180um
paint via2
box values 3.800um 13.490um 4.080um 13.770um
paint via2
box values 3.800um 25.410um 4.080um 25.690um
paint via2
box values 3.800um 36.000um 4.080um 36.280um
paint via2
box values 3.800um 42.640um 4.080um 42.920um
paint via2
box values 3.800um 51.490um 4.080um 51.770um
paint via2
box values 3.800um 52.290um 4.080um 52.570um
paint via2
box values 3.800um 65.140um 4.080um 65.420um
paint via2
box values 3.800um 65.940um 4.080um 66.220um
paint via2
box values 3.800um 100.250um 4.080um 100.530um
paint via2
box values 3.800um 122.410um 4.080um 122.690um
paint via2
box values 3.800um 123.210um 4.080um 123.490um
paint via2
box values 3.800um 155.550um 4.080um 155.830um
paint via2
box values 66.200um 2.900um 66.480um 3.180um
paint via2
box values 66.200um 13.490um 66.480um 13.770um
paint via2
box values 66.200um 25.410um 66.480um 25.690um
paint via2
box values 66.200um 36.000um 66.480um 36.280um
paint via2
box values 66.200um 42.640um 66.480um 42.920um
paint via2
box values 66.200um 51.490um 66.480um 51.770um
paint via2
box values 66.200um 52.290um 66.480um 52.570um
paint via2
box values 66.200um 65.140um 66.480um 65.420um
paint via2
box values 66.200um 65.940um 66.480um 66.220um
paint via2
box values 66.200um 100.250um 66.480um 100.530um
paint via2
box values 66.200um 122.410um 66.480um 122.690um
paint via2
box values 66.200um 123.210um 66.480um 123.490um
paint via2
box values 66.200um 155.550um 66.480um 155.830um
paint via2
box values 4.600um 3.360um 4.880um 3.640um
paint via2
box values 4.600um 13.950um 4.880um 14.230um
paint via2
box values 4.600um 25.870um 4.880um 26.150um
paint via2
box values 4.600um 42.180um 4.880um 42.460um
paint via2
box values 4.600um 43.440um 4.880um 43.720um
paint via2
box values 4.600um 51.030um 4.880um 51.310um
paint via2
box values 4.600um 66.400um 4.880um 66.680um
paint via2
box values 4.600um 76.990um 4.880um 77.270um
paint via2
box values 4.600um 88.780um 4.880um 89.060um
paint via2
box values 4.600um 89.580um 4.880um 89.860um
paint via2
box values 4.600um 99.450um 4.880um 99.730um
paint via2
box values 65.400um 3.360um 65.680um 3.640um
paint via2
box values 65.400um 13.950um 65.680um 14.230um
paint via2
box values 65.400um 25.870um 65.680um 26.150um
paint via2
box values 65.400um 42.180um 65.680um 42.460um
paint via2
box values 65.400um 43.440um 65.680um 43.720um
paint via2
box values 65.400um 51.030um 65.680um 51.310um
paint via2
box values 65.400um 66.400um 65.680um 66.680um
paint via2
box values 65.400um 76.990um 65.680um 77.270um
paint via2
box values 65.400um 88.780um 65.680um 89.060um
paint via2
box values 65.400um 89.580um 65.680um 89.860um
paint via2
box values 65.400um 99.450um 65.680um 99.730um
paint via2
box values 5.400um 52.750um 5.680um 53.030um
paint via2
box values 5.400um 64.680um 5.680um 64.960um
paint via2
box values 64.600um 52.750um 64.880um 53.030um
paint via2
box values 64.600um 64.680um 64.880um 64.960um
paint via2
box values 6.200um 24.610um 6.480um 24.890um
paint via2
box values 6.200um 53.210um 6.480um 53.490um
paint via2
box values 6.200um 66.860um 6.480um 67.140um
paint via2
box values 6.200um 76.190um 6.480um 76.470um
paint via2
box values 63.800um 24.610um 64.080um 24.890um
paint via2
box values 63.800um 53.210um 64.080um 53.490um
paint via2
box values 63.800um 66.860um 64.080um 67.140um
paint via2
box values 63.800um 76.190um 64.080um 76.470um
paint via2
box values 7.000um 24.150um 7.280um 24.430um
paint via2
box values 7.000um 53.670um 7.280um 53.950um
paint via2
box values 7.000um 64.220um 7.280um 64.500um
paint via2
box values 7.000um 67.320um 7.280um 67.600um
paint via2
box values 63.000um 24.150um 63.280um 24.430um
paint via2
box values 63.000um 53.670um 63.280um 53.950um
paint via2
box values 63.000um 64.220um 63.280um 64.500um
paint via2
box values 63.000um 67.320um 63.280um 67.600um
paint via2
box values 31.000um 26.330um 31.280um 26.610um
paint via2
box values 31.000um 37.380um 31.280um 37.660um
paint via2
box values 31.000um 41.260um 31.280um 41.540um
paint via2
box values 31.000um 44.820um 31.280um 45.100um
paint via2
box values 31.000um 50.110um 31.280um 50.390um
paint via2
box values 31.000um 55.050um 31.280um 55.330um
paint via2
box values 39.000um 26.330um 39.280um 26.610um
paint via2
box values 39.000um 37.380um 39.280um 37.660um
paint via2
box values 39.000um 41.720um 39.280um 42.000um
paint via2
box values 39.000um 44.820um 39.280um 45.100um
paint via2
box values 39.000um 50.570um 39.280um 50.850um
paint via2
box values 39.000um 55.050um 39.280um 55.330um
paint via2
box values 41.400um 4.280um 41.680um 4.560um
paint via2
box values 41.400um 12.230um 41.680um 12.510um
paint via2
box values 28.600um 4.280um 28.880um 4.560um
paint via2
box values 28.600um 11.770um 28.880um 12.050um
paint via2
box values 41.400um 35.200um 41.680um 35.480um
paint via2
box values 41.400um 36.460um 41.680um 36.740um
paint via2
box values 41.400um 43.900um 41.680um 44.180um
paint via2
box values 28.600um 35.200um 28.880um 35.480um
paint via2
box values 28.600um 36.920um 28.880um 37.200um
paint via2
box values 28.600um 44.360um 28.880um 44.640um
paint via2
box values 43.800um 23.690um 44.080um 23.970um
paint via2
box values 43.800um 26.790um 44.080um 27.070um
paint via2
box values 43.800um 34.740um 44.080um 35.020um
paint via2
box values 26.200um 23.690um 26.480um 23.970um
paint via2
box values 26.200um 26.790um 26.480um 27.070um
paint via2
box values 26.200um 34.280um 26.480um 34.560um
paint via2
box values 47.800um 12.690um 48.080um 12.970um
paint via2
box values 47.800um 14.870um 48.080um 15.150um
paint via2
box values 22.200um 12.690um 22.480um 12.970um
paint via2
box values 22.200um 14.870um 22.480um 15.150um
paint via2
box values 50.200um 3.820um 50.480um 4.100um
paint via2
box values 50.200um 88.320um 50.480um 88.600um
paint via2
box values 19.800um 3.820um 20.080um 4.100um
paint via2
box values 19.800um 88.320um 20.080um 88.600um
paint via2
box values 35.000um 78.830um 35.280um 79.110um
paint via2
box values 35.000um 90.500um 35.280um 90.780um
paint via2
box values 34.200um 78.370um 34.480um 78.650um
paint via2
box values 34.200um 90.040um 34.480um 90.320um
paint via2
box values 37.400um 112.190um 37.680um 112.470um
paint via2
box values 37.400um 100.710um 37.680um 100.990um
paint via2
box values 35.800um 75.730um 36.080um 76.010um
paint via2
box values 35.800um 100.710um 36.080um 100.990um
paint via2
box values 35.800um 154.170um 36.080um 154.450um
paint via2
box values 34.200um 63.300um 34.480um 63.580um
paint via2
box values 34.200um 67.780um 34.480um 68.060um
paint via2
box values 32.600um 112.650um 32.880um 112.930um
paint via2
box values 32.600um 101.170um 32.880um 101.450um
paint via2
box values 33.400um 88.320um 33.680um 88.600um
paint via2
box values 33.400um 101.170um 33.680um 101.450um
paint via2
box values 33.400um 124.590um 33.680um 124.870um
paint via2
box values 36.600um 63.760um 36.880um 64.040um
paint via2
box values 36.600um 68.240um 36.880um 68.520um
paint via2
box values 31.800um 77.450um 32.080um 77.730um
paint via2
box values 31.800um 98.990um 32.080um 99.270um
paint via2
box values 31.800um 153.710um 32.080um 153.990um
paint via2
box values 31.000um 75.730um 31.280um 76.010um
paint via2
box values 34.200um 110.470um 34.480um 110.750um
paint via2
box values 34.200um 121.950um 34.480um 122.230um
paint via2
box values 40.600um 54.590um 40.880um 54.870um
paint via2
box values 40.600um 67.780um 40.880um 68.060um
paint via2
box values 40.600um 121.950um 40.880um 122.230um
paint via2
box values 36.600um 114.030um 36.880um 114.310um
paint via2
box values 36.600um 101.630um 36.880um 101.910um
paint via2
box values 30.200um 101.630um 30.480um 101.910um
paint via2
box values 30.200um 154.630um 30.480um 154.910um
paint via2
box values 39.800um 113.110um 40.080um 113.390um
paint via2
box values 39.800um 102.550um 40.080um 102.830um
paint via2
box values 29.400um 102.550um 29.680um 102.830um
paint via2
box values 29.400um 155.090um 29.680um 155.370um
paint via2
box values 38.200um 114.490um 38.480um 114.770um
paint via2
box values 38.200um 102.090um 38.480um 102.370um
paint via2
box values 39.000um 77.450um 39.280um 77.730um
paint via2
box values 39.000um 102.090um 39.280um 102.370um
paint via2
box values 28.600um 113.570um 28.880um 113.850um
paint via2
box values 28.600um 103.010um 28.880um 103.290um
paint via2
box values 27.800um 77.450um 28.080um 77.730um
paint via2
box values 27.800um 103.010um 28.080um 103.290um
paint via2
box values 43.000um 55.050um 43.280um 55.330um
paint via2
box values 43.000um 68.240um 43.280um 68.520um
paint via2
box values 43.000um 75.730um 43.280um 76.010um
paint via2
box values 58.200um 124.130um 58.480um 124.410um
paint via2
box values 58.200um 154.630um 58.480um 154.910um
paint via2
box values 59.800um 123.670um 60.080um 123.950um
paint via2
box values 59.800um 155.090um 60.080um 155.370um
paint via2
box values 1.000um 1.000um 69.280um 1.290um
paint mvpsd
box values 1.000um 157.440um 69.280um 157.730um
paint mvpsd
box values 1.000um 1.000um 1.290um 157.730um
paint mvpsd
box values 68.990um 1.000um 69.280um 157.730um
paint mvpsd
box values 1.060um 1.060um 69.220um 1.230um
paint li
box values 1.060um 157.500um 69.220um 157.670um
paint li
box values 1.060um 1.060um 1.230um 157.670um
paint li
box values 69.050um 1.060um 69.220um 157.670um
paint li
box values 1.000um 1.000um 1.290um 1.290um
paint li
box values 1.030um 1.000um 1.260um 1.290um
paint m1
box values 68.990um 1.000um 69.280um 1.290um
paint li
box values 69.020um 1.000um 69.250um 1.290um
paint m1
box values 1.000um 1.000um 69.280um 1.290um
paint m1
box values 1.000um 157.440um 69.280um 157.730um
paint m1
box values 1.000um 1.000um 1.290um 157.730um
paint m1
box values 68.990um 1.000um 69.280um 157.730um
paint m1
box values 3.755um 0.995um 4.700um 1.295um
paint m2
box values 66.155um 0.995um 67.100um 1.295um
paint m2
box values 1.600um 1.060um 68.680um 1.230um
paint mvpsc
box values 1.600um 157.500um 68.680um 157.670um
paint mvpsc
box values 1.060um 1.600um 1.230um 157.130um
paint mvpsc
box values 69.050um 1.600um 69.220um 157.130um
paint mvpsc
box values 1.060um 1.060um 1.230um 1.230um
paint mcon
box values 69.050um 1.060um 69.220um 1.230um
paint mcon
box values 1.600um 1.060um 68.680um 1.230um
paint mcon
box values 1.600um 157.500um 68.680um 157.670um
paint mcon
box values 1.060um 1.600um 1.230um 157.130um
paint mcon
box values 69.050um 1.600um 69.220um 157.130um
paint mcon
box values 3.800um 1.005um 4.080um 1.285um
paint via2
box values 4.410um 1.015um 4.670um 1.275um
paint via1
box values 66.200um 1.005um 66.480um 1.285um
paint via2
box values 66.810um 1.015um 67.070um 1.275um
paint via1

box values 3.740um 0.000um 4.140um 0.600um
label vss c metal3
port make 2
box values 4.540um 0.000um 4.940um 0.600um
label vdda c metal3
port make 1
box values 5.340um 0.000um 5.740um 0.600um
label ibias c metal3
port make 9
box values 30.940um 0.000um 31.340um 0.600um
label inp c metal3
port make 3
box values 38.940um 0.000um 39.340um 0.600um
label inn c metal3
port make 4
box values 50.140um 0.000um 50.540um 0.600um
label drvn c metal3
port make 8
box values 19.740um 0.000um 20.140um 0.600um
label drvp c metal3
port make 7
box values 30.940um 158.130um 31.340um 158.730um
label vref c metal3
port make 10
box values 38.940um 158.130um 39.340um 158.730um
label sump c metal3
port make 5
box values 27.740um 158.130um 28.140um 158.730um
label sumn c metal3
port make 6

gds write [file join $root build/gds/current_comparator.gds]
quit -noprompt
