/* Slice front end for the logic bench and the AMI library */
#ifndef JERPHI_FRONTEND_H
#define JERPHI_FRONTEND_H

#ifdef __cplusplus
extern "C" {
#endif

typedef struct jfe_link jfe_link;

/* Open a link from a parameter file and "key=value" options separated by ';'.
   Returns NULL on a missing or garbled input; jfe_last_error() then says why. */
jfe_link* jfe_open(const char* params_path, const char* options);
const char* jfe_last_error(void);

/* One rising edge of clk250: takes the bus the logic drives now, returns the
   four sample words the front end delivers at this edge. 0, or -1 on error. */
int jfe_cycle(jfe_link* link, int dg, int dm, int eg, int em,
              int* den, int* don, int* een, int* eon);

/* Data sampling instant of the last cycle less the eye centre, UI, late positive */
double jfe_phase_error_ui(const jfe_link* link);

/* Bits sent so far, and slicer decisions that differed from them */
long jfe_bits_sent(const jfe_link* link);
long jfe_bit_errors(const jfe_link* link);

void jfe_close(jfe_link* link);

#ifdef __cplusplus
}
#endif

#endif
