* two model blocks of a parameter file written for the rating test
+ VGS_MAX = 1.6 VGD_MAX = 1.6 VGB_MAX = 1.6
+ VDS_MAX = 1.6 VDB_MAX = 1.6 VSB_MAX = 1.6
+ VGS_MAX = 1.7 VGD_MAX = 1.7 VGB_MAX = 1.5
+ VDS_MAX = 1.7 VDB_MAX = 1.7 VSB_MAX = 1.7
