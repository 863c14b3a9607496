* ==============================================================================
*  posta.sp    Parent netlists of the channel
* ==============================================================================

.include cells/posta_lna.spice
.include cells/posta_bpf.spice
.include cells/posta_buf.spice
.include cells/posta_core.spice
