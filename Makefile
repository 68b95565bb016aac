# minilog-biquad: top Makefile. Each part's targets live in mk/*.mk.
#   make ac      the main job: the AC response at tt, printing f0 and Q
#   make test    every test that CI runs (.ci/run calls it)
SHELL := /bin/bash
.DEFAULT_GOAL := help
SIGNOFF ?= signoff
CONFIG  := signoff/minilog_biquad.toml

include mk/*.mk

.PHONY: help ac cosim test
help:
	@echo "make ac    AC response at tt (band-pass f0 and Q)"
	@echo "make test  every test: measurement code, blocks, wake_seq, project checks, sign-off"

cosim: wake-cosim

ac: cosim
	$(SIGNOFF) sim $(CONFIG) ac --corner tt
