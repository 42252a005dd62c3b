"""Error model of the converter: conversion, calibration and figures."""
