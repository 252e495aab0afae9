* namra_write_driver: data latch and full-swing WBL driver of one column

.subckt namra_write_driver WD CK WBL VDD VSS

* local clock complement
XCKN CK ckn VDD VSS namra_inv

* data latch, open while CK is low
XPASS WD store ckn CK VDD VSS namra_tgate
XLOOP store store_b VDD VSS namra_inv
XFB store_b feedback VDD VSS namra_inv
XHOLD feedback store CK ckn VDD VSS namra_tgate

* WBL driver, 29 mV while sinking 32 uA of ratio current at ff (read_column bench)
XDRV store_b WBL VDD VSS namra_inv wn=1 wp=2

.ends namra_write_driver
