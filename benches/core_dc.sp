* Opatrak core dc: the dc bench on the drawn core, with the pump's other blocks as schematics
.include ../cells/opatrak_bias.spice
.include ../cells/opatrak_filter.spice
.include ../cells/opatrak_replica_amp.spice
.include ../cells/opatrak_buffer.spice
.include ../cells/opatrak_driver.spice
.include dc.sp
