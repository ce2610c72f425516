/* Slice front end for the logic bench and the AMI library */
#ifndef JERPHI_FRONTEND_H
#define JERPHI_FRONTEND_H

#ifdef __cplusplus
extern "C" {
#endif

typedef struct jfe_link jfe_link;

/* Open a link from a parameter file and "key=value" options separated by ';'.
   Returns NULL on a missing or garbled input; jfe_last_error() then says why.
   Keys: pattern=prbs7|prbs31|zeros, seed=N (noise and random jitter), ppm=X
   (transmitter faster, positive), sj_uipp=X, sj_hz=X, rj_ps=X, noise=0|1,
   centre_code=X (the fractional code whose data sampling instant lies on the
   eye centre at the start), clock_offset_ui=X (sampling clock shifted from where
   the code puts it, late positive), inject=N,N,... (sent bit indices inverted),
   channel=PATH (impulse response file of scripts/model_channel.py; without it
   the pads see half the open-circuit transmitter, with no loss). */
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

/* Close the loop inside the model with the CDR copy, the acquire gains for
   kAcquireCycles cycles and then the track gains, for a number of cycles.
   Writes each cycle's mean phase error of its even and of its odd data samples
   (UI, late positive, sinusoidal jitter followed, random jitter not), NaN
   before the first word. 0, or -1 on error. */
int jfe_run_loop(jfe_link* link, long cycles, double* even_ui, double* odd_ui);

/* Eye centre of the channel's pulse at the slicer, ps after the bit's start
   edge, and its worst-case height by peak distortion, V */
double jfe_eye_centre_ps(const jfe_link* link);
double jfe_eye_height_v(const jfe_link* link);

void jfe_close(jfe_link* link);

#ifdef __cplusplus
}
#endif

#endif
