* bierate lane, data crossings and deserializer

* Crossings to CMOS
Xc2cea eap ean sea ib11 vcc vdd 0 cml2cmos
Xc2coa oap oan soa ib12 vcc vdd 0 cml2cmos
Xc2ceb ebp ebn seb ib13 vcc vdd 0 cml2cmos
Xc2cob obp obn sob ib14 vcc vdd 0 cml2cmos

* Deserializer
Xdesea sea ck2 wclk des4 des3 des2 des1 des0 vdd 0 des_1to5
Xdesoa soa ck2 wclk des9 des8 des7 des6 des5 vdd 0 des_1to5
Xdeseb seb ck2 wclk des14 des13 des12 des11 des10 vdd 0 des_1to5
Xdesob sob ck2 wclk des19 des18 des17 des16 des15 vdd 0 des_1to5

* Logic inputs, estimated pin and wire load of the word
XCLdes0 des0 0 cparasitic c=2f
XCLdes1 des1 0 cparasitic c=2f
XCLdes2 des2 0 cparasitic c=2f
XCLdes3 des3 0 cparasitic c=2f
XCLdes4 des4 0 cparasitic c=2f
XCLdes5 des5 0 cparasitic c=2f
XCLdes6 des6 0 cparasitic c=2f
XCLdes7 des7 0 cparasitic c=2f
XCLdes8 des8 0 cparasitic c=2f
XCLdes9 des9 0 cparasitic c=2f
XCLdes10 des10 0 cparasitic c=2f
XCLdes11 des11 0 cparasitic c=2f
XCLdes12 des12 0 cparasitic c=2f
XCLdes13 des13 0 cparasitic c=2f
XCLdes14 des14 0 cparasitic c=2f
XCLdes15 des15 0 cparasitic c=2f
XCLdes16 des16 0 cparasitic c=2f
XCLdes17 des17 0 cparasitic c=2f
XCLdes18 des18 0 cparasitic c=2f
XCLdes19 des19 0 cparasitic c=2f
