"""Blocks"""
